VERSION 5.8 ; 
MACRO clock_generator
    CLASS BLOCK  ;
    FOREIGN clock_generator 0 0 ;
    ORIGIN 0 0 ;
    SIZE 135.94 BY 12.43 ;
    PIN CLK 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.49 5.16 4.89 5.42 ; 
        END 
    END CLK 
    PIN P1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 87.51 4.66 90.945 4.92 ; 
        END 
    END P1 
    PIN P1B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 84.95 4.66 87.035 4.92 ; 
        END 
    END P1B 
    PIN P1E 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 71.87 4.66 75.305 4.92 ; 
        END 
    END P1E 
    PIN P1EB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 69.31 4.66 71.395 4.92 ; 
        END 
    END P1EB 
    PIN P2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 123.91 3.66 127.345 3.92 ; 
        END 
    END P2 
    PIN P2B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 121.35 3.66 123.435 3.92 ; 
        END 
    END P2B 
    PIN P2E 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 108.27 3.66 111.705 3.92 ; 
        END 
    END P2E 
    PIN P2EB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 105.71 3.66 107.795 3.92 ; 
        END 
    END P2EB 
    PIN PD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.985 3.66 15.075 3.92 ; 
        END 
    END PD 
    PIN PDB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.75 4.16 7.395 4.42 ; 
        END 
    END PDB 
    PIN RST 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.17 5.66 12.57 5.92 ; 
        END 
    END RST 
    PIN RSTI 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 53.95 3.66 58.595 3.92 ; 
        END 
    END RSTI 
    PIN RSTIB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 51.39 3.66 53.475 3.92 ; 
        END 
    END RSTIB 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.05 135.68 0.31 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 11.91 135.68 12.17 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 2 2.005 2.26 3.935 ; 
            RECT 2.765 1.565 3.025 4.435 ; 
            RECT 3.795 0.835 4.055 4.935 ; 
            RECT 4.56 2.155 4.82 5.435 ; 
            RECT 5.325 1.715 5.585 5.435 ; 
            RECT 7.12 2.155 7.38 4.435 ; 
            RECT 7.885 1.715 8.145 4.935 ; 
            RECT 9.68 2.005 9.94 5.435 ; 
            RECT 10.445 1.565 10.705 4.435 ; 
            RECT 12.24 2.005 12.5 5.935 ; 
            RECT 13.005 1.565 13.265 5.935 ; 
            RECT 14.8 2.005 15.06 3.935 ; 
            RECT 15.565 1.565 15.825 5.935 ; 
            RECT 17.36 2.005 17.62 5.935 ; 
            RECT 18.125 1.565 18.385 3.935 ; 
            RECT 19.92 2.005 20.18 4.435 ; 
            RECT 20.685 1.565 20.945 4.935 ; 
            RECT 22.48 2.005 22.74 3.935 ; 
            RECT 23.245 1.565 23.505 5.935 ; 
            RECT 25.04 2.005 25.3 6.435 ; 
            RECT 25.805 1.565 26.065 6.935 ; 
            RECT 26.835 0.685 27.095 3.935 ; 
            RECT 27.81 2.005 28.07 4.435 ; 
            RECT 28.365 1.565 28.625 7.435 ; 
            RECT 30.37 2.005 30.63 7.435 ; 
            RECT 29.395 1.565 29.655 6.435 ; 
            RECT 32.93 2.005 33.19 3.935 ; 
            RECT 33.485 1.565 33.745 6.435 ; 
            RECT 34.515 0.685 34.775 6.935 ; 
            RECT 35.49 2.005 35.75 4.935 ; 
            RECT 36.045 1.565 36.305 7.435 ; 
            RECT 37.075 0.685 37.335 6.435 ; 
            RECT 38.05 2.005 38.31 4.935 ; 
            RECT 38.605 1.565 38.865 3.935 ; 
            RECT 39.635 0.835 39.895 6.435 ; 
            RECT 40.4 2.155 40.66 3.935 ; 
            RECT 41.165 1.715 41.425 6.935 ; 
            RECT 42.96 2.155 43.22 5.935 ; 
            RECT 43.725 1.715 43.985 6.435 ; 
            RECT 45.52 2.005 45.78 6.935 ; 
            RECT 46.285 1.565 46.545 5.935 ; 
            RECT 47.315 0.685 47.575 5.935 ; 
            RECT 48.29 2.005 48.55 4.435 ; 
            RECT 48.845 1.565 49.105 3.935 ; 
            RECT 50.64 2.155 50.9 6.935 ; 
            RECT 51.405 1.715 51.665 3.935 ; 
            RECT 53.2 2.155 53.46 3.935 ; 
            RECT 53.965 1.715 54.225 3.935 ; 
            RECT 55.76 2.005 56.02 5.435 ; 
            RECT 56.525 1.565 56.785 4.935 ; 
            RECT 58.32 2.005 58.58 3.935 ; 
            RECT 59.085 1.565 59.345 4.935 ; 
            RECT 60.88 2.005 61.14 4.935 ; 
            RECT 61.645 1.565 61.905 3.935 ; 
            RECT 63.44 2.005 63.7 4.935 ; 
            RECT 64.205 1.565 64.465 4.935 ; 
            RECT 66 2.005 66.26 4.435 ; 
            RECT 66.765 1.565 67.025 4.935 ; 
            RECT 68.56 2.155 68.82 4.935 ; 
            RECT 69.325 1.715 69.585 4.935 ; 
            RECT 71.12 2.155 71.38 4.935 ; 
            RECT 71.885 1.715 72.145 4.935 ; 
            RECT 75.03 2.005 75.29 4.935 ; 
            RECT 77.145 1.565 77.405 4.935 ; 
            RECT 80.29 2.005 80.55 4.935 ; 
            RECT 82.405 1.565 82.665 4.935 ; 
            RECT 84.2 2.155 84.46 4.935 ; 
            RECT 84.965 1.715 85.225 4.935 ; 
            RECT 86.76 2.155 87.02 4.935 ; 
            RECT 87.525 1.715 87.785 4.935 ; 
            RECT 90.67 2.005 90.93 4.935 ; 
            RECT 92.785 1.565 93.045 4.935 ; 
            RECT 95.93 2.005 96.19 4.935 ; 
            RECT 98.045 1.565 98.305 4.935 ; 
            RECT 99.84 2.005 100.1 3.935 ; 
            RECT 100.605 1.565 100.865 3.935 ; 
            RECT 102.4 2.005 102.66 4.935 ; 
            RECT 103.165 1.565 103.425 3.935 ; 
            RECT 104.96 2.155 105.22 3.935 ; 
            RECT 105.725 1.715 105.985 3.935 ; 
            RECT 107.52 2.155 107.78 3.935 ; 
            RECT 108.285 1.715 108.545 3.935 ; 
            RECT 111.43 2.005 111.69 3.935 ; 
            RECT 113.545 1.565 113.805 3.935 ; 
            RECT 116.69 2.005 116.95 3.935 ; 
            RECT 118.805 1.565 119.065 3.935 ; 
            RECT 120.6 2.155 120.86 3.935 ; 
            RECT 121.365 1.715 121.625 3.935 ; 
            RECT 123.16 2.155 123.42 3.935 ; 
            RECT 123.925 1.715 124.185 3.935 ; 
            RECT 127.07 2.005 127.33 3.935 ; 
            RECT 129.185 1.565 129.445 3.935 ; 
            RECT 132.33 2.005 132.59 3.935 ; 
            RECT 134.445 1.565 134.705 4.435 ; 
            RECT 2 3.645 2.26 10.635 ; 
            RECT 2.765 4.145 3.025 10.195 ; 
            RECT 4.56 5.145 4.82 10.635 ; 
            RECT 5.325 5.145 5.585 10.195 ; 
            RECT 7.12 4.145 7.38 10.635 ; 
            RECT 6.355 5.145 6.615 10.195 ; 
            RECT 9.68 5.145 9.94 10.635 ; 
            RECT 10.445 4.145 10.705 10.195 ; 
            RECT 12.24 5.645 12.5 11.275 ; 
            RECT 11.475 4.645 11.735 10.835 ; 
            RECT 14.035 4.645 14.295 9.275 ; 
            RECT 14.8 3.645 15.06 11.275 ; 
            RECT 15.565 5.645 15.825 10.835 ; 
            RECT 17.36 5.645 17.62 10.635 ; 
            RECT 18.125 3.645 18.385 10.195 ; 
            RECT 19.92 4.145 20.18 10.635 ; 
            RECT 20.685 4.645 20.945 10.195 ; 
            RECT 22.48 3.645 22.74 10.635 ; 
            RECT 23.245 5.645 23.505 10.195 ; 
            RECT 25.04 6.145 25.3 10.635 ; 
            RECT 25.805 6.645 26.065 10.195 ; 
            RECT 26.835 3.645 27.095 9.165 ; 
            RECT 27.34 4.645 27.6 10.485 ; 
            RECT 28.365 7.145 28.625 10.045 ; 
            RECT 29.9 3.645 30.16 11.275 ; 
            RECT 30.925 7.645 31.185 10.835 ; 
            RECT 31.955 7.645 32.215 9.275 ; 
            RECT 32.46 7.145 32.72 11.275 ; 
            RECT 33.485 6.145 33.745 10.835 ; 
            RECT 34.515 6.645 34.775 9.165 ; 
            RECT 35.02 4.145 35.28 10.485 ; 
            RECT 36.045 7.145 36.305 10.045 ; 
            RECT 37.075 6.145 37.335 9.165 ; 
            RECT 37.58 4.145 37.84 10.485 ; 
            RECT 38.605 3.645 38.865 10.045 ; 
            RECT 40.4 3.645 40.66 10.635 ; 
            RECT 41.165 6.645 41.425 10.195 ; 
            RECT 42.96 5.645 43.22 10.635 ; 
            RECT 42.195 6.645 42.455 10.195 ; 
            RECT 45.52 6.645 45.78 10.635 ; 
            RECT 46.285 5.645 46.545 10.195 ; 
            RECT 47.315 5.645 47.575 9.165 ; 
            RECT 47.82 4.645 48.08 10.485 ; 
            RECT 48.845 3.645 49.105 10.045 ; 
            RECT 50.64 6.645 50.9 11.275 ; 
            RECT 51.405 3.645 51.665 10.835 ; 
            RECT 53.2 3.645 53.46 11.275 ; 
            RECT 53.965 3.645 54.225 10.835 ; 
            RECT 55.76 5.145 56.02 11.275 ; 
            RECT 54.995 4.145 55.255 10.835 ; 
            RECT 57.555 4.145 57.815 9.275 ; 
            RECT 58.32 3.645 58.58 11.275 ; 
            RECT 59.085 4.645 59.345 10.835 ; 
            RECT 60.88 4.645 61.14 10.635 ; 
            RECT 61.645 3.645 61.905 10.195 ; 
            RECT 63.44 4.645 63.7 11.275 ; 
            RECT 62.675 4.145 62.935 10.835 ; 
            RECT 65.235 4.145 65.495 9.275 ; 
            RECT 66 4.145 66.26 11.275 ; 
            RECT 66.765 4.645 67.025 10.835 ; 
            RECT 68.56 4.645 68.82 11.275 ; 
            RECT 69.325 4.645 69.585 10.835 ; 
            RECT 71.12 4.645 71.38 11.275 ; 
            RECT 71.885 4.645 72.145 10.835 ; 
            RECT 75.03 4.645 75.29 10.485 ; 
            RECT 77.145 4.645 77.405 10.045 ; 
            RECT 80.29 4.645 80.55 10.485 ; 
            RECT 82.405 4.645 82.665 10.045 ; 
            RECT 84.2 4.645 84.46 11.275 ; 
            RECT 84.965 4.645 85.225 10.835 ; 
            RECT 86.76 4.645 87.02 11.275 ; 
            RECT 87.525 4.645 87.785 10.835 ; 
            RECT 90.67 4.645 90.93 10.485 ; 
            RECT 92.785 4.645 93.045 10.045 ; 
            RECT 95.93 4.645 96.19 10.485 ; 
            RECT 98.045 4.645 98.305 10.045 ; 
            RECT 99.84 3.645 100.1 11.275 ; 
            RECT 99.075 5.145 99.335 10.835 ; 
            RECT 101.635 5.145 101.895 9.275 ; 
            RECT 102.4 4.645 102.66 11.275 ; 
            RECT 103.165 3.645 103.425 10.835 ; 
            RECT 104.96 3.645 105.22 11.275 ; 
            RECT 105.725 3.645 105.985 10.835 ; 
            RECT 107.52 3.645 107.78 11.275 ; 
            RECT 108.285 3.645 108.545 10.835 ; 
            RECT 111.43 3.645 111.69 10.485 ; 
            RECT 113.545 3.645 113.805 10.045 ; 
            RECT 116.69 3.645 116.95 10.485 ; 
            RECT 118.805 3.645 119.065 10.045 ; 
            RECT 120.6 3.645 120.86 11.275 ; 
            RECT 121.365 3.645 121.625 10.835 ; 
            RECT 123.16 3.645 123.42 11.275 ; 
            RECT 123.925 3.645 124.185 10.835 ; 
            RECT 127.07 3.645 127.33 10.485 ; 
            RECT 129.185 3.645 129.445 10.045 ; 
            RECT 132.33 3.645 132.59 10.485 ; 
            RECT 134.445 4.145 134.705 10.045 ; 
        LAYER Metal1 ;
            RECT 1.22 0.21 1.48 0.96 ; 
            RECT 6.34 0.21 6.6 1.11 ; 
            RECT 8.9 0.21 9.16 0.96 ; 
            RECT 11.46 0.21 11.72 0.96 ; 
            RECT 14.02 0.21 14.28 0.96 ; 
            RECT 16.58 0.21 16.84 0.96 ; 
            RECT 19.14 0.21 19.4 0.96 ; 
            RECT 21.7 0.21 21.96 0.96 ; 
            RECT 24.26 0.21 24.52 0.96 ; 
            RECT 29.38 0.21 29.64 0.96 ; 
            RECT 31.94 0.21 32.2 0.96 ; 
            RECT 42.18 0.21 42.44 1.11 ; 
            RECT 44.74 0.21 45 0.96 ; 
            RECT 49.86 0.21 50.12 1.11 ; 
            RECT 52.42 0.21 52.68 1.11 ; 
            RECT 54.98 0.21 55.24 0.96 ; 
            RECT 57.54 0.21 57.8 0.96 ; 
            RECT 60.1 0.21 60.36 0.96 ; 
            RECT 62.66 0.21 62.92 0.96 ; 
            RECT 65.22 0.21 65.48 0.96 ; 
            RECT 67.78 0.21 68.04 1.11 ; 
            RECT 70.34 0.21 70.6 1.11 ; 
            RECT 72.9 0.21 73.16 0.96 ; 
            RECT 78.16 0.21 78.42 0.96 ; 
            RECT 83.42 0.21 83.68 1.11 ; 
            RECT 85.98 0.21 86.24 1.11 ; 
            RECT 88.54 0.21 88.8 0.96 ; 
            RECT 93.8 0.21 94.06 0.96 ; 
            RECT 99.06 0.21 99.32 0.96 ; 
            RECT 101.62 0.21 101.88 0.96 ; 
            RECT 104.18 0.21 104.44 1.11 ; 
            RECT 106.74 0.21 107 1.11 ; 
            RECT 109.3 0.21 109.56 0.96 ; 
            RECT 114.56 0.21 114.82 0.96 ; 
            RECT 119.82 0.21 120.08 1.11 ; 
            RECT 122.38 0.21 122.64 1.11 ; 
            RECT 124.94 0.21 125.2 0.96 ; 
            RECT 130.2 0.21 130.46 0.96 ; 
            RECT 1.22 8.4 1.48 9.3 ; 
            RECT 3.78 8.4 4.04 9.3 ; 
            RECT 6.34 8.4 6.6 9.3 ; 
            RECT 8.9 8.4 9.16 9.3 ; 
            RECT 11.46 8.4 11.72 9.26 ; 
            RECT 16.58 8.4 16.84 9.3 ; 
            RECT 19.14 8.4 19.4 9.3 ; 
            RECT 21.7 8.4 21.96 9.3 ; 
            RECT 24.26 8.4 24.52 9.3 ; 
            RECT 29.38 8.4 29.64 9.26 ; 
            RECT 39.62 8.4 39.88 9.3 ; 
            RECT 42.18 8.4 42.44 9.3 ; 
            RECT 44.74 8.4 45 9.3 ; 
            RECT 49.86 8.4 50.12 9.26 ; 
            RECT 52.42 8.4 52.68 9.26 ; 
            RECT 54.98 8.4 55.24 9.26 ; 
            RECT 60.1 8.4 60.36 9.3 ; 
            RECT 62.66 8.4 62.92 9.26 ; 
            RECT 67.78 8.4 68.04 9.26 ; 
            RECT 70.34 8.4 70.6 9.26 ; 
            RECT 72.9 8.4 73.16 9.15 ; 
            RECT 78.16 8.4 78.42 9.15 ; 
            RECT 83.42 8.4 83.68 9.26 ; 
            RECT 85.98 8.4 86.24 9.26 ; 
            RECT 88.54 8.4 88.8 9.15 ; 
            RECT 93.8 8.4 94.06 9.15 ; 
            RECT 99.06 8.4 99.32 9.26 ; 
            RECT 104.18 8.4 104.44 9.26 ; 
            RECT 106.74 8.4 107 9.26 ; 
            RECT 109.3 8.4 109.56 9.15 ; 
            RECT 114.56 8.4 114.82 9.15 ; 
            RECT 119.82 8.4 120.08 9.26 ; 
            RECT 122.38 8.4 122.64 9.26 ; 
            RECT 124.94 8.4 125.2 9.15 ; 
            RECT 130.2 8.4 130.46 9.15 ; 
            RECT 77.13 4.66 80.565 4.92 ; 
            RECT 113.53 3.66 116.965 3.92 ; 
            RECT 10.43 4.16 48.565 4.42 ; 
            RECT 5.31 5.16 56.035 5.42 ; 
            RECT 82.39 4.66 84.475 4.92 ; 
            RECT 118.79 3.66 120.875 3.92 ; 
            RECT 92.77 4.66 96.205 4.92 ; 
            RECT 129.17 3.66 132.605 3.92 ; 
            RECT 98.03 4.66 102.675 4.92 ; 
            RECT 65.985 4.16 134.72 4.42 ; 
            RECT 64.19 4.66 68.835 4.92 ; 
            RECT 100.59 3.66 105.235 3.92 ; 
            RECT 41.15 6.66 50.915 6.92 ; 
            RECT 18.11 3.66 33.205 3.92 ; 
            RECT 12.99 5.66 17.635 5.92 ; 
            RECT 56.51 4.66 63.715 4.92 ; 
            RECT 61.63 3.66 100.115 3.92 ; 
            RECT 62.66 4.16 65.51 4.42 ; 
            RECT 99.06 5.16 101.91 5.42 ; 
            RECT 3.78 4.66 8.16 4.92 ; 
            RECT 11.46 4.66 14.31 4.92 ; 
            RECT 20.67 4.66 48.095 4.92 ; 
            RECT 28.35 7.16 36.32 7.42 ; 
            RECT 25.025 6.16 37.35 6.42 ; 
            RECT 25.79 6.66 34.79 6.92 ; 
            RECT 30.91 7.66 32.23 7.92 ; 
            RECT 38.59 3.66 49.12 3.92 ; 
            RECT 46.27 5.66 47.59 5.92 ; 
            RECT 23.23 5.66 43.235 5.92 ; 
            RECT 39.62 6.16 44 6.42 ; 
            RECT 54.98 4.16 57.83 4.42 ; 
            RECT 0.26 3.08 135.68 3.34 ; 
            RECT 0.26 0.31 0.52 3.08 ; 
            RECT 135.42 0.31 135.68 3.08 ; 
            RECT 0.26 8.24 135.68 8.5 ; 
            RECT 0.26 8.5 0.52 11.91 ; 
            RECT 135.42 8.5 135.68 11.91 ; 
            RECT 1.22 0.7 3.04 0.96 ; 
            RECT 1.22 1.58 3.04 1.84 ; 
            RECT 1.49 2.02 2.77 2.28 ; 
            RECT 1.22 0.7 1.38 1.4 ; 
            RECT 2.05 1.14 2.21 1.84 ; 
            RECT 2.88 0.7 3.04 1.4 ; 
            RECT 3.78 0.85 5.6 1.11 ; 
            RECT 3.78 1.73 5.6 1.99 ; 
            RECT 4.05 2.17 5.33 2.43 ; 
            RECT 3.78 0.85 3.94 1.55 ; 
            RECT 4.61 1.29 4.77 1.99 ; 
            RECT 5.44 0.85 5.6 1.55 ; 
            RECT 6.34 0.85 8.16 1.11 ; 
            RECT 6.34 1.73 8.16 1.99 ; 
            RECT 6.61 2.17 7.89 2.43 ; 
            RECT 6.34 0.85 6.5 1.55 ; 
            RECT 7.17 1.29 7.33 1.99 ; 
            RECT 8 0.85 8.16 1.55 ; 
            RECT 8.9 0.7 10.72 0.96 ; 
            RECT 8.9 1.58 10.72 1.84 ; 
            RECT 9.17 2.02 10.45 2.28 ; 
            RECT 8.9 0.7 9.06 1.4 ; 
            RECT 9.73 1.14 9.89 1.84 ; 
            RECT 10.56 0.7 10.72 1.4 ; 
            RECT 11.46 0.7 13.28 0.96 ; 
            RECT 11.46 1.58 13.28 1.84 ; 
            RECT 11.73 2.02 13.01 2.28 ; 
            RECT 11.46 0.7 11.62 1.4 ; 
            RECT 12.29 1.14 12.45 1.84 ; 
            RECT 13.12 0.7 13.28 1.4 ; 
            RECT 14.02 0.7 15.84 0.96 ; 
            RECT 14.02 1.58 15.84 1.84 ; 
            RECT 14.29 2.02 15.57 2.28 ; 
            RECT 14.02 0.7 14.18 1.4 ; 
            RECT 14.85 1.14 15.01 1.84 ; 
            RECT 15.68 0.7 15.84 1.4 ; 
            RECT 16.58 0.7 18.4 0.96 ; 
            RECT 16.58 1.58 18.4 1.84 ; 
            RECT 16.85 2.02 18.13 2.28 ; 
            RECT 16.58 0.7 16.74 1.4 ; 
            RECT 17.41 1.14 17.57 1.84 ; 
            RECT 18.24 0.7 18.4 1.4 ; 
            RECT 19.14 0.7 20.96 0.96 ; 
            RECT 19.14 1.58 20.96 1.84 ; 
            RECT 19.41 2.02 20.69 2.28 ; 
            RECT 19.14 0.7 19.3 1.4 ; 
            RECT 19.97 1.14 20.13 1.84 ; 
            RECT 20.8 0.7 20.96 1.4 ; 
            RECT 21.7 0.7 23.52 0.96 ; 
            RECT 21.7 1.58 23.52 1.84 ; 
            RECT 21.97 2.02 23.25 2.28 ; 
            RECT 21.7 0.7 21.86 1.4 ; 
            RECT 22.53 1.14 22.69 1.84 ; 
            RECT 23.36 0.7 23.52 1.4 ; 
            RECT 24.26 0.7 26.08 0.96 ; 
            RECT 24.26 1.58 26.08 1.84 ; 
            RECT 24.53 2.02 25.81 2.28 ; 
            RECT 24.26 0.7 24.42 1.4 ; 
            RECT 25.09 1.14 25.25 1.84 ; 
            RECT 25.92 0.7 26.08 1.4 ; 
            RECT 26.82 0.7 28.64 0.96 ; 
            RECT 26.82 1.58 28.64 1.84 ; 
            RECT 27.09 2.02 28.37 2.28 ; 
            RECT 26.82 0.7 26.98 1.4 ; 
            RECT 27.65 1.14 27.81 1.84 ; 
            RECT 28.48 0.7 28.64 1.4 ; 
            RECT 29.38 0.7 31.2 0.96 ; 
            RECT 29.38 1.58 31.2 1.84 ; 
            RECT 29.65 2.02 30.93 2.28 ; 
            RECT 29.38 0.7 29.54 1.4 ; 
            RECT 30.21 1.14 30.37 1.84 ; 
            RECT 31.04 0.7 31.2 1.4 ; 
            RECT 31.94 0.7 33.76 0.96 ; 
            RECT 31.94 1.58 33.76 1.84 ; 
            RECT 32.21 2.02 33.49 2.28 ; 
            RECT 31.94 0.7 32.1 1.4 ; 
            RECT 32.77 1.14 32.93 1.84 ; 
            RECT 33.6 0.7 33.76 1.4 ; 
            RECT 34.5 0.7 36.32 0.96 ; 
            RECT 34.5 1.58 36.32 1.84 ; 
            RECT 34.77 2.02 36.05 2.28 ; 
            RECT 34.5 0.7 34.66 1.4 ; 
            RECT 35.33 1.14 35.49 1.84 ; 
            RECT 36.16 0.7 36.32 1.4 ; 
            RECT 37.06 0.7 38.88 0.96 ; 
            RECT 37.06 1.58 38.88 1.84 ; 
            RECT 37.33 2.02 38.61 2.28 ; 
            RECT 37.06 0.7 37.22 1.4 ; 
            RECT 37.89 1.14 38.05 1.84 ; 
            RECT 38.72 0.7 38.88 1.4 ; 
            RECT 39.62 0.85 41.44 1.11 ; 
            RECT 39.62 1.73 41.44 1.99 ; 
            RECT 39.89 2.17 41.17 2.43 ; 
            RECT 39.62 0.85 39.78 1.55 ; 
            RECT 40.45 1.29 40.61 1.99 ; 
            RECT 41.28 0.85 41.44 1.55 ; 
            RECT 42.18 0.85 44 1.11 ; 
            RECT 42.18 1.73 44 1.99 ; 
            RECT 42.45 2.17 43.73 2.43 ; 
            RECT 42.18 0.85 42.34 1.55 ; 
            RECT 43.01 1.29 43.17 1.99 ; 
            RECT 43.84 0.85 44 1.55 ; 
            RECT 44.74 0.7 46.56 0.96 ; 
            RECT 44.74 1.58 46.56 1.84 ; 
            RECT 45.01 2.02 46.29 2.28 ; 
            RECT 44.74 0.7 44.9 1.4 ; 
            RECT 45.57 1.14 45.73 1.84 ; 
            RECT 46.4 0.7 46.56 1.4 ; 
            RECT 47.3 0.7 49.12 0.96 ; 
            RECT 47.3 1.58 49.12 1.84 ; 
            RECT 47.57 2.02 48.85 2.28 ; 
            RECT 47.3 0.7 47.46 1.4 ; 
            RECT 48.13 1.14 48.29 1.84 ; 
            RECT 48.96 0.7 49.12 1.4 ; 
            RECT 49.86 0.85 51.68 1.11 ; 
            RECT 49.86 1.73 51.68 1.99 ; 
            RECT 50.13 2.17 51.41 2.43 ; 
            RECT 49.86 0.85 50.02 1.55 ; 
            RECT 50.69 1.29 50.85 1.99 ; 
            RECT 51.52 0.85 51.68 1.55 ; 
            RECT 52.42 0.85 54.24 1.11 ; 
            RECT 52.42 1.73 54.24 1.99 ; 
            RECT 52.69 2.17 53.97 2.43 ; 
            RECT 52.42 0.85 52.58 1.55 ; 
            RECT 53.25 1.29 53.41 1.99 ; 
            RECT 54.08 0.85 54.24 1.55 ; 
            RECT 54.98 0.7 56.8 0.96 ; 
            RECT 54.98 1.58 56.8 1.84 ; 
            RECT 55.25 2.02 56.53 2.28 ; 
            RECT 54.98 0.7 55.14 1.4 ; 
            RECT 55.81 1.14 55.97 1.84 ; 
            RECT 56.64 0.7 56.8 1.4 ; 
            RECT 57.54 0.7 59.36 0.96 ; 
            RECT 57.54 1.58 59.36 1.84 ; 
            RECT 57.81 2.02 59.09 2.28 ; 
            RECT 57.54 0.7 57.7 1.4 ; 
            RECT 58.37 1.14 58.53 1.84 ; 
            RECT 59.2 0.7 59.36 1.4 ; 
            RECT 60.1 0.7 61.92 0.96 ; 
            RECT 60.1 1.58 61.92 1.84 ; 
            RECT 60.37 2.02 61.65 2.28 ; 
            RECT 60.1 0.7 60.26 1.4 ; 
            RECT 60.93 1.14 61.09 1.84 ; 
            RECT 61.76 0.7 61.92 1.4 ; 
            RECT 62.66 0.7 64.48 0.96 ; 
            RECT 62.66 1.58 64.48 1.84 ; 
            RECT 62.93 2.02 64.21 2.28 ; 
            RECT 62.66 0.7 62.82 1.4 ; 
            RECT 63.49 1.14 63.65 1.84 ; 
            RECT 64.32 0.7 64.48 1.4 ; 
            RECT 65.22 0.7 67.04 0.96 ; 
            RECT 65.22 1.58 67.04 1.84 ; 
            RECT 65.49 2.02 66.77 2.28 ; 
            RECT 65.22 0.7 65.38 1.4 ; 
            RECT 66.05 1.14 66.21 1.84 ; 
            RECT 66.88 0.7 67.04 1.4 ; 
            RECT 67.78 0.85 69.6 1.11 ; 
            RECT 67.78 1.73 69.6 1.99 ; 
            RECT 68.05 2.17 69.33 2.43 ; 
            RECT 67.78 0.85 67.94 1.55 ; 
            RECT 68.61 1.29 68.77 1.99 ; 
            RECT 69.44 0.85 69.6 1.55 ; 
            RECT 70.34 0.85 72.16 1.11 ; 
            RECT 70.34 1.73 72.16 1.99 ; 
            RECT 70.61 2.17 71.89 2.43 ; 
            RECT 70.34 0.85 70.5 1.55 ; 
            RECT 71.17 1.29 71.33 1.99 ; 
            RECT 72 0.85 72.16 1.55 ; 
            RECT 72.9 0.7 77.42 0.96 ; 
            RECT 72.9 1.58 77.42 1.84 ; 
            RECT 73.17 2.02 77.15 2.28 ; 
            RECT 72.9 0.7 73.06 1.4 ; 
            RECT 75.08 1.14 75.24 1.84 ; 
            RECT 77.26 0.7 77.42 1.4 ; 
            RECT 78.16 0.7 82.68 0.96 ; 
            RECT 78.16 1.58 82.68 1.84 ; 
            RECT 78.43 2.02 82.41 2.28 ; 
            RECT 78.16 0.7 78.32 1.4 ; 
            RECT 80.34 1.14 80.5 1.84 ; 
            RECT 82.52 0.7 82.68 1.4 ; 
            RECT 83.42 0.85 85.24 1.11 ; 
            RECT 83.42 1.73 85.24 1.99 ; 
            RECT 83.69 2.17 84.97 2.43 ; 
            RECT 83.42 0.85 83.58 1.55 ; 
            RECT 84.25 1.29 84.41 1.99 ; 
            RECT 85.08 0.85 85.24 1.55 ; 
            RECT 85.98 0.85 87.8 1.11 ; 
            RECT 85.98 1.73 87.8 1.99 ; 
            RECT 86.25 2.17 87.53 2.43 ; 
            RECT 85.98 0.85 86.14 1.55 ; 
            RECT 86.81 1.29 86.97 1.99 ; 
            RECT 87.64 0.85 87.8 1.55 ; 
            RECT 88.54 0.7 93.06 0.96 ; 
            RECT 88.54 1.58 93.06 1.84 ; 
            RECT 88.81 2.02 92.79 2.28 ; 
            RECT 88.54 0.7 88.7 1.4 ; 
            RECT 90.72 1.14 90.88 1.84 ; 
            RECT 92.9 0.7 93.06 1.4 ; 
            RECT 93.8 0.7 98.32 0.96 ; 
            RECT 93.8 1.58 98.32 1.84 ; 
            RECT 94.07 2.02 98.05 2.28 ; 
            RECT 93.8 0.7 93.96 1.4 ; 
            RECT 95.98 1.14 96.14 1.84 ; 
            RECT 98.16 0.7 98.32 1.4 ; 
            RECT 99.06 0.7 100.88 0.96 ; 
            RECT 99.06 1.58 100.88 1.84 ; 
            RECT 99.33 2.02 100.61 2.28 ; 
            RECT 99.06 0.7 99.22 1.4 ; 
            RECT 99.89 1.14 100.05 1.84 ; 
            RECT 100.72 0.7 100.88 1.4 ; 
            RECT 101.62 0.7 103.44 0.96 ; 
            RECT 101.62 1.58 103.44 1.84 ; 
            RECT 101.89 2.02 103.17 2.28 ; 
            RECT 101.62 0.7 101.78 1.4 ; 
            RECT 102.45 1.14 102.61 1.84 ; 
            RECT 103.28 0.7 103.44 1.4 ; 
            RECT 104.18 0.85 106 1.11 ; 
            RECT 104.18 1.73 106 1.99 ; 
            RECT 104.45 2.17 105.73 2.43 ; 
            RECT 104.18 0.85 104.34 1.55 ; 
            RECT 105.01 1.29 105.17 1.99 ; 
            RECT 105.84 0.85 106 1.55 ; 
            RECT 106.74 0.85 108.56 1.11 ; 
            RECT 106.74 1.73 108.56 1.99 ; 
            RECT 107.01 2.17 108.29 2.43 ; 
            RECT 106.74 0.85 106.9 1.55 ; 
            RECT 107.57 1.29 107.73 1.99 ; 
            RECT 108.4 0.85 108.56 1.55 ; 
            RECT 109.3 0.7 113.82 0.96 ; 
            RECT 109.3 1.58 113.82 1.84 ; 
            RECT 109.57 2.02 113.55 2.28 ; 
            RECT 109.3 0.7 109.46 1.4 ; 
            RECT 111.48 1.14 111.64 1.84 ; 
            RECT 113.66 0.7 113.82 1.4 ; 
            RECT 114.56 0.7 119.08 0.96 ; 
            RECT 114.56 1.58 119.08 1.84 ; 
            RECT 114.83 2.02 118.81 2.28 ; 
            RECT 114.56 0.7 114.72 1.4 ; 
            RECT 116.74 1.14 116.9 1.84 ; 
            RECT 118.92 0.7 119.08 1.4 ; 
            RECT 119.82 0.85 121.64 1.11 ; 
            RECT 119.82 1.73 121.64 1.99 ; 
            RECT 120.09 2.17 121.37 2.43 ; 
            RECT 119.82 0.85 119.98 1.55 ; 
            RECT 120.65 1.29 120.81 1.99 ; 
            RECT 121.48 0.85 121.64 1.55 ; 
            RECT 122.38 0.85 124.2 1.11 ; 
            RECT 122.38 1.73 124.2 1.99 ; 
            RECT 122.65 2.17 123.93 2.43 ; 
            RECT 122.38 0.85 122.54 1.55 ; 
            RECT 123.21 1.29 123.37 1.99 ; 
            RECT 124.04 0.85 124.2 1.55 ; 
            RECT 124.94 0.7 129.46 0.96 ; 
            RECT 124.94 1.58 129.46 1.84 ; 
            RECT 125.21 2.02 129.19 2.28 ; 
            RECT 124.94 0.7 125.1 1.4 ; 
            RECT 127.12 1.14 127.28 1.84 ; 
            RECT 129.3 0.7 129.46 1.4 ; 
            RECT 130.2 0.7 134.72 0.96 ; 
            RECT 130.2 1.58 134.72 1.84 ; 
            RECT 130.47 2.02 134.45 2.28 ; 
            RECT 130.2 0.7 130.36 1.4 ; 
            RECT 132.38 1.14 132.54 1.84 ; 
            RECT 134.56 0.7 134.72 1.4 ; 
            RECT 1.22 9.04 3.04 9.3 ; 
            RECT 1.22 9.92 3.04 10.18 ; 
            RECT 1.49 10.36 2.77 10.62 ; 
            RECT 1.22 9.04 1.38 9.74 ; 
            RECT 2.05 9.48 2.21 10.18 ; 
            RECT 2.88 9.04 3.04 9.74 ; 
            RECT 3.78 9.04 5.6 9.3 ; 
            RECT 3.78 9.92 5.6 10.18 ; 
            RECT 4.05 10.36 5.33 10.62 ; 
            RECT 3.78 9.04 3.94 9.74 ; 
            RECT 4.61 9.48 4.77 10.18 ; 
            RECT 5.44 9.04 5.6 9.74 ; 
            RECT 6.34 9.04 8.16 9.3 ; 
            RECT 6.34 9.92 8.16 10.18 ; 
            RECT 6.61 10.36 7.89 10.62 ; 
            RECT 6.34 9.04 6.5 9.74 ; 
            RECT 7.17 9.48 7.33 10.18 ; 
            RECT 8 9.04 8.16 9.74 ; 
            RECT 8.9 9.04 10.72 9.3 ; 
            RECT 8.9 9.92 10.72 10.18 ; 
            RECT 9.17 10.36 10.45 10.62 ; 
            RECT 8.9 9.04 9.06 9.74 ; 
            RECT 9.73 9.48 9.89 10.18 ; 
            RECT 10.56 9.04 10.72 9.74 ; 
            RECT 11.46 9 13.28 9.26 ; 
            RECT 11.46 10.56 13.28 10.82 ; 
            RECT 11.73 11 13.01 11.26 ; 
            RECT 11.46 9 11.62 10.38 ; 
            RECT 12.29 9.44 12.45 10.82 ; 
            RECT 13.12 9 13.28 10.38 ; 
            RECT 14.02 9 15.84 9.26 ; 
            RECT 14.02 10.56 15.84 10.82 ; 
            RECT 14.29 11 15.57 11.26 ; 
            RECT 14.02 9 14.18 10.38 ; 
            RECT 14.85 9.44 15.01 10.82 ; 
            RECT 15.68 9 15.84 10.38 ; 
            RECT 16.58 9.04 18.4 9.3 ; 
            RECT 16.58 9.92 18.4 10.18 ; 
            RECT 16.85 10.36 18.13 10.62 ; 
            RECT 16.58 9.04 16.74 9.74 ; 
            RECT 17.41 9.48 17.57 10.18 ; 
            RECT 18.24 9.04 18.4 9.74 ; 
            RECT 19.14 9.04 20.96 9.3 ; 
            RECT 19.14 9.92 20.96 10.18 ; 
            RECT 19.41 10.36 20.69 10.62 ; 
            RECT 19.14 9.04 19.3 9.74 ; 
            RECT 19.97 9.48 20.13 10.18 ; 
            RECT 20.8 9.04 20.96 9.74 ; 
            RECT 21.7 9.04 23.52 9.3 ; 
            RECT 21.7 9.92 23.52 10.18 ; 
            RECT 21.97 10.36 23.25 10.62 ; 
            RECT 21.7 9.04 21.86 9.74 ; 
            RECT 22.53 9.48 22.69 10.18 ; 
            RECT 23.36 9.04 23.52 9.74 ; 
            RECT 24.26 9.04 26.08 9.3 ; 
            RECT 24.26 9.92 26.08 10.18 ; 
            RECT 24.53 10.36 25.81 10.62 ; 
            RECT 24.26 9.04 24.42 9.74 ; 
            RECT 25.09 9.48 25.25 10.18 ; 
            RECT 25.92 9.04 26.08 9.74 ; 
            RECT 26.82 8.89 28.64 9.15 ; 
            RECT 26.82 9.77 28.64 10.03 ; 
            RECT 27.09 10.21 28.37 10.47 ; 
            RECT 26.82 8.89 26.98 9.59 ; 
            RECT 27.65 9.33 27.81 10.03 ; 
            RECT 28.48 8.89 28.64 9.59 ; 
            RECT 29.38 9 31.2 9.26 ; 
            RECT 29.38 10.56 31.2 10.82 ; 
            RECT 29.65 11 30.93 11.26 ; 
            RECT 29.38 9 29.54 10.38 ; 
            RECT 30.21 9.44 30.37 10.82 ; 
            RECT 31.04 9 31.2 10.38 ; 
            RECT 31.94 9 33.76 9.26 ; 
            RECT 31.94 10.56 33.76 10.82 ; 
            RECT 32.21 11 33.49 11.26 ; 
            RECT 31.94 9 32.1 10.38 ; 
            RECT 32.77 9.44 32.93 10.82 ; 
            RECT 33.6 9 33.76 10.38 ; 
            RECT 34.5 8.89 36.32 9.15 ; 
            RECT 34.5 9.77 36.32 10.03 ; 
            RECT 34.77 10.21 36.05 10.47 ; 
            RECT 34.5 8.89 34.66 9.59 ; 
            RECT 35.33 9.33 35.49 10.03 ; 
            RECT 36.16 8.89 36.32 9.59 ; 
            RECT 37.06 8.89 38.88 9.15 ; 
            RECT 37.06 9.77 38.88 10.03 ; 
            RECT 37.33 10.21 38.61 10.47 ; 
            RECT 37.06 8.89 37.22 9.59 ; 
            RECT 37.89 9.33 38.05 10.03 ; 
            RECT 38.72 8.89 38.88 9.59 ; 
            RECT 39.62 9.04 41.44 9.3 ; 
            RECT 39.62 9.92 41.44 10.18 ; 
            RECT 39.89 10.36 41.17 10.62 ; 
            RECT 39.62 9.04 39.78 9.74 ; 
            RECT 40.45 9.48 40.61 10.18 ; 
            RECT 41.28 9.04 41.44 9.74 ; 
            RECT 42.18 9.04 44 9.3 ; 
            RECT 42.18 9.92 44 10.18 ; 
            RECT 42.45 10.36 43.73 10.62 ; 
            RECT 42.18 9.04 42.34 9.74 ; 
            RECT 43.01 9.48 43.17 10.18 ; 
            RECT 43.84 9.04 44 9.74 ; 
            RECT 44.74 9.04 46.56 9.3 ; 
            RECT 44.74 9.92 46.56 10.18 ; 
            RECT 45.01 10.36 46.29 10.62 ; 
            RECT 44.74 9.04 44.9 9.74 ; 
            RECT 45.57 9.48 45.73 10.18 ; 
            RECT 46.4 9.04 46.56 9.74 ; 
            RECT 47.3 8.89 49.12 9.15 ; 
            RECT 47.3 9.77 49.12 10.03 ; 
            RECT 47.57 10.21 48.85 10.47 ; 
            RECT 47.3 8.89 47.46 9.59 ; 
            RECT 48.13 9.33 48.29 10.03 ; 
            RECT 48.96 8.89 49.12 9.59 ; 
            RECT 49.86 9 51.68 9.26 ; 
            RECT 49.86 10.56 51.68 10.82 ; 
            RECT 50.13 11 51.41 11.26 ; 
            RECT 49.86 9 50.02 10.38 ; 
            RECT 50.69 9.44 50.85 10.82 ; 
            RECT 51.52 9 51.68 10.38 ; 
            RECT 52.42 9 54.24 9.26 ; 
            RECT 52.42 10.56 54.24 10.82 ; 
            RECT 52.69 11 53.97 11.26 ; 
            RECT 52.42 9 52.58 10.38 ; 
            RECT 53.25 9.44 53.41 10.82 ; 
            RECT 54.08 9 54.24 10.38 ; 
            RECT 54.98 9 56.8 9.26 ; 
            RECT 54.98 10.56 56.8 10.82 ; 
            RECT 55.25 11 56.53 11.26 ; 
            RECT 54.98 9 55.14 10.38 ; 
            RECT 55.81 9.44 55.97 10.82 ; 
            RECT 56.64 9 56.8 10.38 ; 
            RECT 57.54 9 59.36 9.26 ; 
            RECT 57.54 10.56 59.36 10.82 ; 
            RECT 57.81 11 59.09 11.26 ; 
            RECT 57.54 9 57.7 10.38 ; 
            RECT 58.37 9.44 58.53 10.82 ; 
            RECT 59.2 9 59.36 10.38 ; 
            RECT 60.1 9.04 61.92 9.3 ; 
            RECT 60.1 9.92 61.92 10.18 ; 
            RECT 60.37 10.36 61.65 10.62 ; 
            RECT 60.1 9.04 60.26 9.74 ; 
            RECT 60.93 9.48 61.09 10.18 ; 
            RECT 61.76 9.04 61.92 9.74 ; 
            RECT 62.66 9 64.48 9.26 ; 
            RECT 62.66 10.56 64.48 10.82 ; 
            RECT 62.93 11 64.21 11.26 ; 
            RECT 62.66 9 62.82 10.38 ; 
            RECT 63.49 9.44 63.65 10.82 ; 
            RECT 64.32 9 64.48 10.38 ; 
            RECT 65.22 9 67.04 9.26 ; 
            RECT 65.22 10.56 67.04 10.82 ; 
            RECT 65.49 11 66.77 11.26 ; 
            RECT 65.22 9 65.38 10.38 ; 
            RECT 66.05 9.44 66.21 10.82 ; 
            RECT 66.88 9 67.04 10.38 ; 
            RECT 67.78 9 69.6 9.26 ; 
            RECT 67.78 10.56 69.6 10.82 ; 
            RECT 68.05 11 69.33 11.26 ; 
            RECT 67.78 9 67.94 10.38 ; 
            RECT 68.61 9.44 68.77 10.82 ; 
            RECT 69.44 9 69.6 10.38 ; 
            RECT 70.34 9 72.16 9.26 ; 
            RECT 70.34 10.56 72.16 10.82 ; 
            RECT 70.61 11 71.89 11.26 ; 
            RECT 70.34 9 70.5 10.38 ; 
            RECT 71.17 9.44 71.33 10.82 ; 
            RECT 72 9 72.16 10.38 ; 
            RECT 72.9 8.89 77.42 9.15 ; 
            RECT 72.9 9.77 77.42 10.03 ; 
            RECT 73.17 10.21 77.15 10.47 ; 
            RECT 72.9 8.89 73.06 9.59 ; 
            RECT 75.08 9.33 75.24 10.03 ; 
            RECT 77.26 8.89 77.42 9.59 ; 
            RECT 78.16 8.89 82.68 9.15 ; 
            RECT 78.16 9.77 82.68 10.03 ; 
            RECT 78.43 10.21 82.41 10.47 ; 
            RECT 78.16 8.89 78.32 9.59 ; 
            RECT 80.34 9.33 80.5 10.03 ; 
            RECT 82.52 8.89 82.68 9.59 ; 
            RECT 83.42 9 85.24 9.26 ; 
            RECT 83.42 10.56 85.24 10.82 ; 
            RECT 83.69 11 84.97 11.26 ; 
            RECT 83.42 9 83.58 10.38 ; 
            RECT 84.25 9.44 84.41 10.82 ; 
            RECT 85.08 9 85.24 10.38 ; 
            RECT 85.98 9 87.8 9.26 ; 
            RECT 85.98 10.56 87.8 10.82 ; 
            RECT 86.25 11 87.53 11.26 ; 
            RECT 85.98 9 86.14 10.38 ; 
            RECT 86.81 9.44 86.97 10.82 ; 
            RECT 87.64 9 87.8 10.38 ; 
            RECT 88.54 8.89 93.06 9.15 ; 
            RECT 88.54 9.77 93.06 10.03 ; 
            RECT 88.81 10.21 92.79 10.47 ; 
            RECT 88.54 8.89 88.7 9.59 ; 
            RECT 90.72 9.33 90.88 10.03 ; 
            RECT 92.9 8.89 93.06 9.59 ; 
            RECT 93.8 8.89 98.32 9.15 ; 
            RECT 93.8 9.77 98.32 10.03 ; 
            RECT 94.07 10.21 98.05 10.47 ; 
            RECT 93.8 8.89 93.96 9.59 ; 
            RECT 95.98 9.33 96.14 10.03 ; 
            RECT 98.16 8.89 98.32 9.59 ; 
            RECT 99.06 9 100.88 9.26 ; 
            RECT 99.06 10.56 100.88 10.82 ; 
            RECT 99.33 11 100.61 11.26 ; 
            RECT 99.06 9 99.22 10.38 ; 
            RECT 99.89 9.44 100.05 10.82 ; 
            RECT 100.72 9 100.88 10.38 ; 
            RECT 101.62 9 103.44 9.26 ; 
            RECT 101.62 10.56 103.44 10.82 ; 
            RECT 101.89 11 103.17 11.26 ; 
            RECT 101.62 9 101.78 10.38 ; 
            RECT 102.45 9.44 102.61 10.82 ; 
            RECT 103.28 9 103.44 10.38 ; 
            RECT 104.18 9 106 9.26 ; 
            RECT 104.18 10.56 106 10.82 ; 
            RECT 104.45 11 105.73 11.26 ; 
            RECT 104.18 9 104.34 10.38 ; 
            RECT 105.01 9.44 105.17 10.82 ; 
            RECT 105.84 9 106 10.38 ; 
            RECT 106.74 9 108.56 9.26 ; 
            RECT 106.74 10.56 108.56 10.82 ; 
            RECT 107.01 11 108.29 11.26 ; 
            RECT 106.74 9 106.9 10.38 ; 
            RECT 107.57 9.44 107.73 10.82 ; 
            RECT 108.4 9 108.56 10.38 ; 
            RECT 109.3 8.89 113.82 9.15 ; 
            RECT 109.3 9.77 113.82 10.03 ; 
            RECT 109.57 10.21 113.55 10.47 ; 
            RECT 109.3 8.89 109.46 9.59 ; 
            RECT 111.48 9.33 111.64 10.03 ; 
            RECT 113.66 8.89 113.82 9.59 ; 
            RECT 114.56 8.89 119.08 9.15 ; 
            RECT 114.56 9.77 119.08 10.03 ; 
            RECT 114.83 10.21 118.81 10.47 ; 
            RECT 114.56 8.89 114.72 9.59 ; 
            RECT 116.74 9.33 116.9 10.03 ; 
            RECT 118.92 8.89 119.08 9.59 ; 
            RECT 119.82 9 121.64 9.26 ; 
            RECT 119.82 10.56 121.64 10.82 ; 
            RECT 120.09 11 121.37 11.26 ; 
            RECT 119.82 9 119.98 10.38 ; 
            RECT 120.65 9.44 120.81 10.82 ; 
            RECT 121.48 9 121.64 10.38 ; 
            RECT 122.38 9 124.2 9.26 ; 
            RECT 122.38 10.56 124.2 10.82 ; 
            RECT 122.65 11 123.93 11.26 ; 
            RECT 122.38 9 122.54 10.38 ; 
            RECT 123.21 9.44 123.37 10.82 ; 
            RECT 124.04 9 124.2 10.38 ; 
            RECT 124.94 8.89 129.46 9.15 ; 
            RECT 124.94 9.77 129.46 10.03 ; 
            RECT 125.21 10.21 129.19 10.47 ; 
            RECT 124.94 8.89 125.1 9.59 ; 
            RECT 127.12 9.33 127.28 10.03 ; 
            RECT 129.3 8.89 129.46 9.59 ; 
            RECT 130.2 8.89 134.72 9.15 ; 
            RECT 130.2 9.77 134.72 10.03 ; 
            RECT 130.47 10.21 134.45 10.47 ; 
            RECT 130.2 8.89 130.36 9.59 ; 
            RECT 132.38 9.33 132.54 10.03 ; 
            RECT 134.56 8.89 134.72 9.59 ; 
    END 
END clock_generator 
END LIBRARY 

