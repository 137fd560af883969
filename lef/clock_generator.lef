VERSION 5.8 ; 
MACRO clock_generator
    CLASS BLOCK  ;
    FOREIGN clock_generator 0 0 ;
    ORIGIN 0 0 ;
    SIZE 135.3 BY 12.93 ;
    PIN CLK 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.93 3.66 2.33 3.92 ; 
        END 
    END CLK 
    PIN P1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 89.27 4.66 92.505 4.92 ; 
        END 
    END P1 
    PIN P1B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 86.71 4.66 88.795 4.92 ; 
        END 
    END P1B 
    PIN P1E 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 74.43 4.66 77.665 4.92 ; 
        END 
    END P1E 
    PIN P1EB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 71.87 4.66 73.955 4.92 ; 
        END 
    END P1EB 
    PIN P2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 124.07 3.66 127.305 3.92 ; 
        END 
    END P2 
    PIN P2B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 121.51 3.66 123.595 3.92 ; 
        END 
    END P2B 
    PIN P2E 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 109.23 3.66 112.465 3.92 ; 
        END 
    END P2E 
    PIN P2EB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 106.67 3.66 108.755 3.92 ; 
        END 
    END P2EB 
    PIN PD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.105 4.16 56.035 4.42 ; 
        END 
    END PD 
    PIN PDB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 56.455 4.16 56.855 4.42 ; 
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
                RECT 53.95 3.66 61.155 3.92 ; 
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
                RECT 0.26 0.05 135.04 0.31 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 12.41 135.04 12.67 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 2 2.005 2.26 3.935 ; 
            RECT 2.765 1.565 3.025 3.935 ; 
            RECT 4.56 2.005 4.82 3.935 ; 
            RECT 5.325 1.565 5.585 3.935 ; 
            RECT 7.12 2.005 7.38 4.435 ; 
            RECT 7.885 1.565 8.145 3.935 ; 
            RECT 9.68 2.005 9.94 3.935 ; 
            RECT 10.445 1.565 10.705 4.935 ; 
            RECT 12.24 2.005 12.5 5.935 ; 
            RECT 13.005 1.565 13.265 5.935 ; 
            RECT 14.8 2.005 15.06 4.435 ; 
            RECT 15.565 1.565 15.825 5.935 ; 
            RECT 17.36 2.005 17.62 5.935 ; 
            RECT 18.125 1.565 18.385 5.435 ; 
            RECT 19.92 2.005 20.18 3.935 ; 
            RECT 20.685 1.565 20.945 5.935 ; 
            RECT 22.48 2.005 22.74 5.435 ; 
            RECT 23.245 1.565 23.505 6.435 ; 
            RECT 25.04 2.005 25.3 6.935 ; 
            RECT 25.805 1.565 26.065 7.435 ; 
            RECT 26.835 0.685 27.095 5.435 ; 
            RECT 27.81 2.005 28.07 3.935 ; 
            RECT 28.365 1.565 28.625 7.935 ; 
            RECT 30.37 2.005 30.63 7.935 ; 
            RECT 29.395 1.565 29.655 6.935 ; 
            RECT 32.93 2.005 33.19 5.435 ; 
            RECT 33.485 1.565 33.745 6.935 ; 
            RECT 34.515 0.685 34.775 7.435 ; 
            RECT 35.49 2.005 35.75 5.935 ; 
            RECT 36.045 1.565 36.305 7.935 ; 
            RECT 37.075 0.685 37.335 6.935 ; 
            RECT 38.05 2.005 38.31 5.935 ; 
            RECT 38.605 1.565 38.865 5.435 ; 
            RECT 39.635 0.835 39.895 6.935 ; 
            RECT 40.4 2.155 40.66 5.435 ; 
            RECT 41.165 1.715 41.425 7.435 ; 
            RECT 42.96 2.155 43.22 6.435 ; 
            RECT 43.725 1.715 43.985 6.935 ; 
            RECT 45.52 2.005 45.78 7.435 ; 
            RECT 46.285 1.565 46.545 6.435 ; 
            RECT 47.315 0.685 47.575 6.435 ; 
            RECT 48.29 2.005 48.55 3.935 ; 
            RECT 48.845 1.565 49.105 5.435 ; 
            RECT 50.64 2.155 50.9 7.435 ; 
            RECT 51.405 1.715 51.665 3.935 ; 
            RECT 53.2 2.155 53.46 3.935 ; 
            RECT 53.965 1.715 54.225 3.935 ; 
            RECT 55.76 2.005 56.02 4.435 ; 
            RECT 56.525 1.565 56.785 4.435 ; 
            RECT 58.32 2.005 58.58 4.935 ; 
            RECT 59.085 1.565 59.345 4.935 ; 
            RECT 60.88 2.005 61.14 3.935 ; 
            RECT 61.645 1.565 61.905 4.935 ; 
            RECT 63.44 2.005 63.7 4.935 ; 
            RECT 64.205 1.565 64.465 3.935 ; 
            RECT 66 2.005 66.26 4.935 ; 
            RECT 66.765 1.565 67.025 4.935 ; 
            RECT 68.56 2.005 68.82 4.435 ; 
            RECT 69.325 1.565 69.585 4.935 ; 
            RECT 71.12 2.155 71.38 4.935 ; 
            RECT 71.885 1.715 72.145 4.935 ; 
            RECT 73.68 2.155 73.94 4.935 ; 
            RECT 74.445 1.715 74.705 4.935 ; 
            RECT 77.39 2.005 77.65 4.935 ; 
            RECT 79.305 1.565 79.565 4.935 ; 
            RECT 82.25 2.005 82.51 4.935 ; 
            RECT 84.165 1.565 84.425 4.935 ; 
            RECT 85.96 2.155 86.22 4.935 ; 
            RECT 86.725 1.715 86.985 4.935 ; 
            RECT 88.52 2.155 88.78 4.935 ; 
            RECT 89.285 1.715 89.545 4.935 ; 
            RECT 92.23 2.005 92.49 4.935 ; 
            RECT 94.145 1.565 94.405 4.935 ; 
            RECT 97.09 2.005 97.35 4.935 ; 
            RECT 99.005 1.565 99.265 4.935 ; 
            RECT 100.8 2.005 101.06 3.935 ; 
            RECT 101.565 1.565 101.825 3.935 ; 
            RECT 103.36 2.005 103.62 4.935 ; 
            RECT 104.125 1.565 104.385 3.935 ; 
            RECT 105.92 2.155 106.18 3.935 ; 
            RECT 106.685 1.715 106.945 3.935 ; 
            RECT 108.48 2.155 108.74 3.935 ; 
            RECT 109.245 1.715 109.505 3.935 ; 
            RECT 112.19 2.005 112.45 3.935 ; 
            RECT 114.105 1.565 114.365 3.935 ; 
            RECT 117.05 2.005 117.31 3.935 ; 
            RECT 118.965 1.565 119.225 3.935 ; 
            RECT 120.76 2.155 121.02 3.935 ; 
            RECT 121.525 1.715 121.785 3.935 ; 
            RECT 123.32 2.155 123.58 3.935 ; 
            RECT 124.085 1.715 124.345 3.935 ; 
            RECT 127.03 2.005 127.29 3.935 ; 
            RECT 128.945 1.565 129.205 3.935 ; 
            RECT 131.89 2.005 132.15 3.935 ; 
            RECT 133.805 1.565 134.065 4.435 ; 
            RECT 2 3.645 2.26 11.135 ; 
            RECT 2.765 3.645 3.025 10.695 ; 
            RECT 4.56 3.645 4.82 11.775 ; 
            RECT 3.795 4.145 4.055 11.335 ; 
            RECT 6.355 4.145 6.615 9.775 ; 
            RECT 7.12 4.145 7.38 11.775 ; 
            RECT 7.885 3.645 8.145 11.335 ; 
            RECT 9.68 3.645 9.94 11.135 ; 
            RECT 10.445 4.645 10.705 10.695 ; 
            RECT 12.24 5.645 12.5 11.775 ; 
            RECT 11.475 5.145 11.735 11.335 ; 
            RECT 14.035 5.145 14.295 9.775 ; 
            RECT 14.8 4.145 15.06 11.775 ; 
            RECT 15.565 5.645 15.825 11.335 ; 
            RECT 17.36 5.645 17.62 11.135 ; 
            RECT 18.125 5.145 18.385 10.695 ; 
            RECT 19.92 3.645 20.18 11.135 ; 
            RECT 20.685 5.645 20.945 10.695 ; 
            RECT 22.48 5.145 22.74 11.135 ; 
            RECT 23.245 6.145 23.505 10.695 ; 
            RECT 25.04 6.645 25.3 11.135 ; 
            RECT 25.805 7.145 26.065 10.695 ; 
            RECT 26.835 5.145 27.095 9.665 ; 
            RECT 27.34 5.645 27.6 10.985 ; 
            RECT 28.365 7.645 28.625 10.545 ; 
            RECT 29.9 5.145 30.16 11.775 ; 
            RECT 30.925 8.145 31.185 11.335 ; 
            RECT 31.955 8.145 32.215 9.775 ; 
            RECT 32.46 7.645 32.72 11.775 ; 
            RECT 33.485 6.645 33.745 11.335 ; 
            RECT 34.515 7.145 34.775 9.665 ; 
            RECT 35.02 3.645 35.28 10.985 ; 
            RECT 36.045 7.645 36.305 10.545 ; 
            RECT 37.075 6.645 37.335 9.665 ; 
            RECT 37.58 3.645 37.84 10.985 ; 
            RECT 38.605 5.145 38.865 10.545 ; 
            RECT 40.4 5.145 40.66 11.135 ; 
            RECT 41.165 7.145 41.425 10.695 ; 
            RECT 42.96 6.145 43.22 11.135 ; 
            RECT 42.195 7.145 42.455 10.695 ; 
            RECT 45.52 7.145 45.78 11.135 ; 
            RECT 46.285 6.145 46.545 10.695 ; 
            RECT 47.315 6.145 47.575 9.665 ; 
            RECT 47.82 5.645 48.08 10.985 ; 
            RECT 48.845 5.145 49.105 10.545 ; 
            RECT 50.64 7.145 50.9 11.775 ; 
            RECT 51.405 3.645 51.665 11.335 ; 
            RECT 53.2 3.645 53.46 11.775 ; 
            RECT 53.965 3.645 54.225 11.335 ; 
            RECT 55.76 4.145 56.02 11.135 ; 
            RECT 56.525 4.145 56.785 10.695 ; 
            RECT 58.32 4.645 58.58 11.775 ; 
            RECT 57.555 4.145 57.815 11.335 ; 
            RECT 60.115 4.145 60.375 9.775 ; 
            RECT 60.88 3.645 61.14 11.775 ; 
            RECT 61.645 4.645 61.905 11.335 ; 
            RECT 63.44 4.645 63.7 11.135 ; 
            RECT 64.205 3.645 64.465 10.695 ; 
            RECT 66 4.645 66.26 11.775 ; 
            RECT 65.235 4.145 65.495 11.335 ; 
            RECT 67.795 4.145 68.055 9.775 ; 
            RECT 68.56 4.145 68.82 11.775 ; 
            RECT 69.325 4.645 69.585 11.335 ; 
            RECT 71.12 4.645 71.38 11.775 ; 
            RECT 71.885 4.645 72.145 11.335 ; 
            RECT 73.68 4.645 73.94 11.775 ; 
            RECT 74.445 4.645 74.705 11.335 ; 
            RECT 77.39 4.645 77.65 10.985 ; 
            RECT 79.305 4.645 79.565 10.545 ; 
            RECT 82.25 4.645 82.51 10.985 ; 
            RECT 84.165 4.645 84.425 10.545 ; 
            RECT 85.96 4.645 86.22 11.775 ; 
            RECT 86.725 4.645 86.985 11.335 ; 
            RECT 88.52 4.645 88.78 11.775 ; 
            RECT 89.285 4.645 89.545 11.335 ; 
            RECT 92.23 4.645 92.49 10.985 ; 
            RECT 94.145 4.645 94.405 10.545 ; 
            RECT 97.09 4.645 97.35 10.985 ; 
            RECT 99.005 4.645 99.265 10.545 ; 
            RECT 100.8 3.645 101.06 11.775 ; 
            RECT 100.035 5.145 100.295 11.335 ; 
            RECT 102.595 5.145 102.855 9.775 ; 
            RECT 103.36 4.645 103.62 11.775 ; 
            RECT 104.125 3.645 104.385 11.335 ; 
            RECT 105.92 3.645 106.18 11.775 ; 
            RECT 106.685 3.645 106.945 11.335 ; 
            RECT 108.48 3.645 108.74 11.775 ; 
            RECT 109.245 3.645 109.505 11.335 ; 
            RECT 112.19 3.645 112.45 10.985 ; 
            RECT 114.105 3.645 114.365 10.545 ; 
            RECT 117.05 3.645 117.31 10.985 ; 
            RECT 118.965 3.645 119.225 10.545 ; 
            RECT 120.76 3.645 121.02 11.775 ; 
            RECT 121.525 3.645 121.785 11.335 ; 
            RECT 123.32 3.645 123.58 11.775 ; 
            RECT 124.085 3.645 124.345 11.335 ; 
            RECT 127.03 3.645 127.29 10.985 ; 
            RECT 128.945 3.645 129.205 10.545 ; 
            RECT 131.89 3.645 132.15 10.985 ; 
            RECT 133.805 4.145 134.065 10.545 ; 
        LAYER Metal1 ;
            RECT 1.22 0.21 1.48 0.96 ; 
            RECT 3.78 0.21 4.04 0.96 ; 
            RECT 6.34 0.21 6.6 0.96 ; 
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
            RECT 67.78 0.21 68.04 0.96 ; 
            RECT 70.34 0.21 70.6 1.11 ; 
            RECT 72.9 0.21 73.16 1.11 ; 
            RECT 75.46 0.21 75.72 0.96 ; 
            RECT 80.32 0.21 80.58 0.96 ; 
            RECT 85.18 0.21 85.44 1.11 ; 
            RECT 87.74 0.21 88 1.11 ; 
            RECT 90.3 0.21 90.56 0.96 ; 
            RECT 95.16 0.21 95.42 0.96 ; 
            RECT 100.02 0.21 100.28 0.96 ; 
            RECT 102.58 0.21 102.84 0.96 ; 
            RECT 105.14 0.21 105.4 1.11 ; 
            RECT 107.7 0.21 107.96 1.11 ; 
            RECT 110.26 0.21 110.52 0.96 ; 
            RECT 115.12 0.21 115.38 0.96 ; 
            RECT 119.98 0.21 120.24 1.11 ; 
            RECT 122.54 0.21 122.8 1.11 ; 
            RECT 125.1 0.21 125.36 0.96 ; 
            RECT 129.96 0.21 130.22 0.96 ; 
            RECT 1.22 8.9 1.48 9.8 ; 
            RECT 3.78 8.9 4.04 9.76 ; 
            RECT 8.9 8.9 9.16 9.8 ; 
            RECT 11.46 8.9 11.72 9.76 ; 
            RECT 16.58 8.9 16.84 9.8 ; 
            RECT 19.14 8.9 19.4 9.8 ; 
            RECT 21.7 8.9 21.96 9.8 ; 
            RECT 24.26 8.9 24.52 9.8 ; 
            RECT 29.38 8.9 29.64 9.76 ; 
            RECT 39.62 8.9 39.88 9.8 ; 
            RECT 42.18 8.9 42.44 9.8 ; 
            RECT 44.74 8.9 45 9.8 ; 
            RECT 49.86 8.9 50.12 9.76 ; 
            RECT 52.42 8.9 52.68 9.76 ; 
            RECT 54.98 8.9 55.24 9.8 ; 
            RECT 57.54 8.9 57.8 9.76 ; 
            RECT 62.66 8.9 62.92 9.8 ; 
            RECT 65.22 8.9 65.48 9.76 ; 
            RECT 70.34 8.9 70.6 9.76 ; 
            RECT 72.9 8.9 73.16 9.76 ; 
            RECT 75.46 8.9 75.72 9.65 ; 
            RECT 80.32 8.9 80.58 9.65 ; 
            RECT 85.18 8.9 85.44 9.76 ; 
            RECT 87.74 8.9 88 9.76 ; 
            RECT 90.3 8.9 90.56 9.65 ; 
            RECT 95.16 8.9 95.42 9.65 ; 
            RECT 100.02 8.9 100.28 9.76 ; 
            RECT 105.14 8.9 105.4 9.76 ; 
            RECT 107.7 8.9 107.96 9.76 ; 
            RECT 110.26 8.9 110.52 9.65 ; 
            RECT 115.12 8.9 115.38 9.65 ; 
            RECT 119.98 8.9 120.24 9.76 ; 
            RECT 122.54 8.9 122.8 9.76 ; 
            RECT 125.1 8.9 125.36 9.65 ; 
            RECT 129.96 8.9 130.22 9.65 ; 
            RECT 79.29 4.66 82.525 4.92 ; 
            RECT 114.09 3.66 117.325 3.92 ; 
            RECT 5.31 3.66 48.565 3.92 ; 
            RECT 10.43 4.66 58.595 4.92 ; 
            RECT 2.75 3.66 4.835 3.92 ; 
            RECT 84.15 4.66 86.235 4.92 ; 
            RECT 118.95 3.66 121.035 3.92 ; 
            RECT 94.13 4.66 97.365 4.92 ; 
            RECT 128.93 3.66 132.165 3.92 ; 
            RECT 98.99 4.66 103.635 4.92 ; 
            RECT 68.545 4.16 134.08 4.42 ; 
            RECT 66.75 4.66 71.395 4.92 ; 
            RECT 101.55 3.66 106.195 3.92 ; 
            RECT 41.15 7.16 50.915 7.42 ; 
            RECT 18.11 5.16 33.205 5.42 ; 
            RECT 12.99 5.66 17.635 5.92 ; 
            RECT 59.07 4.66 66.275 4.92 ; 
            RECT 64.19 3.66 101.075 3.92 ; 
            RECT 57.54 4.16 60.39 4.42 ; 
            RECT 65.22 4.16 68.07 4.42 ; 
            RECT 100.02 5.16 102.87 5.42 ; 
            RECT 3.78 4.16 6.63 4.42 ; 
            RECT 11.46 5.16 14.31 5.42 ; 
            RECT 20.67 5.66 48.095 5.92 ; 
            RECT 28.35 7.66 36.32 7.92 ; 
            RECT 25.025 6.66 37.35 6.92 ; 
            RECT 25.79 7.16 34.79 7.42 ; 
            RECT 30.91 8.16 32.23 8.42 ; 
            RECT 38.59 5.16 49.12 5.42 ; 
            RECT 46.27 6.16 47.59 6.42 ; 
            RECT 23.23 6.16 43.235 6.42 ; 
            RECT 39.62 6.66 44 6.92 ; 
            RECT 0.26 3.08 135.04 3.34 ; 
            RECT 0.26 0.31 0.52 3.08 ; 
            RECT 134.78 0.31 135.04 3.08 ; 
            RECT 0.26 8.74 135.04 9 ; 
            RECT 0.26 9 0.52 12.41 ; 
            RECT 134.78 9 135.04 12.41 ; 
            RECT 1.22 0.7 3.04 0.96 ; 
            RECT 1.22 1.58 3.04 1.84 ; 
            RECT 1.49 2.02 2.77 2.28 ; 
            RECT 1.22 0.7 1.38 1.4 ; 
            RECT 2.05 1.14 2.21 1.84 ; 
            RECT 2.88 0.7 3.04 1.4 ; 
            RECT 3.78 0.7 5.6 0.96 ; 
            RECT 3.78 1.58 5.6 1.84 ; 
            RECT 4.05 2.02 5.33 2.28 ; 
            RECT 3.78 0.7 3.94 1.4 ; 
            RECT 4.61 1.14 4.77 1.84 ; 
            RECT 5.44 0.7 5.6 1.4 ; 
            RECT 6.34 0.7 8.16 0.96 ; 
            RECT 6.34 1.58 8.16 1.84 ; 
            RECT 6.61 2.02 7.89 2.28 ; 
            RECT 6.34 0.7 6.5 1.4 ; 
            RECT 7.17 1.14 7.33 1.84 ; 
            RECT 8 0.7 8.16 1.4 ; 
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
            RECT 67.78 0.7 69.6 0.96 ; 
            RECT 67.78 1.58 69.6 1.84 ; 
            RECT 68.05 2.02 69.33 2.28 ; 
            RECT 67.78 0.7 67.94 1.4 ; 
            RECT 68.61 1.14 68.77 1.84 ; 
            RECT 69.44 0.7 69.6 1.4 ; 
            RECT 70.34 0.85 72.16 1.11 ; 
            RECT 70.34 1.73 72.16 1.99 ; 
            RECT 70.61 2.17 71.89 2.43 ; 
            RECT 70.34 0.85 70.5 1.55 ; 
            RECT 71.17 1.29 71.33 1.99 ; 
            RECT 72 0.85 72.16 1.55 ; 
            RECT 72.9 0.85 74.72 1.11 ; 
            RECT 72.9 1.73 74.72 1.99 ; 
            RECT 73.17 2.17 74.45 2.43 ; 
            RECT 72.9 0.85 73.06 1.55 ; 
            RECT 73.73 1.29 73.89 1.99 ; 
            RECT 74.56 0.85 74.72 1.55 ; 
            RECT 75.46 0.7 79.58 0.96 ; 
            RECT 75.46 1.58 79.58 1.84 ; 
            RECT 75.73 2.02 79.31 2.28 ; 
            RECT 75.46 0.7 75.62 1.4 ; 
            RECT 77.44 1.14 77.6 1.84 ; 
            RECT 79.42 0.7 79.58 1.4 ; 
            RECT 80.32 0.7 84.44 0.96 ; 
            RECT 80.32 1.58 84.44 1.84 ; 
            RECT 80.59 2.02 84.17 2.28 ; 
            RECT 80.32 0.7 80.48 1.4 ; 
            RECT 82.3 1.14 82.46 1.84 ; 
            RECT 84.28 0.7 84.44 1.4 ; 
            RECT 85.18 0.85 87 1.11 ; 
            RECT 85.18 1.73 87 1.99 ; 
            RECT 85.45 2.17 86.73 2.43 ; 
            RECT 85.18 0.85 85.34 1.55 ; 
            RECT 86.01 1.29 86.17 1.99 ; 
            RECT 86.84 0.85 87 1.55 ; 
            RECT 87.74 0.85 89.56 1.11 ; 
            RECT 87.74 1.73 89.56 1.99 ; 
            RECT 88.01 2.17 89.29 2.43 ; 
            RECT 87.74 0.85 87.9 1.55 ; 
            RECT 88.57 1.29 88.73 1.99 ; 
            RECT 89.4 0.85 89.56 1.55 ; 
            RECT 90.3 0.7 94.42 0.96 ; 
            RECT 90.3 1.58 94.42 1.84 ; 
            RECT 90.57 2.02 94.15 2.28 ; 
            RECT 90.3 0.7 90.46 1.4 ; 
            RECT 92.28 1.14 92.44 1.84 ; 
            RECT 94.26 0.7 94.42 1.4 ; 
            RECT 95.16 0.7 99.28 0.96 ; 
            RECT 95.16 1.58 99.28 1.84 ; 
            RECT 95.43 2.02 99.01 2.28 ; 
            RECT 95.16 0.7 95.32 1.4 ; 
            RECT 97.14 1.14 97.3 1.84 ; 
            RECT 99.12 0.7 99.28 1.4 ; 
            RECT 100.02 0.7 101.84 0.96 ; 
            RECT 100.02 1.58 101.84 1.84 ; 
            RECT 100.29 2.02 101.57 2.28 ; 
            RECT 100.02 0.7 100.18 1.4 ; 
            RECT 100.85 1.14 101.01 1.84 ; 
            RECT 101.68 0.7 101.84 1.4 ; 
            RECT 102.58 0.7 104.4 0.96 ; 
            RECT 102.58 1.58 104.4 1.84 ; 
            RECT 102.85 2.02 104.13 2.28 ; 
            RECT 102.58 0.7 102.74 1.4 ; 
            RECT 103.41 1.14 103.57 1.84 ; 
            RECT 104.24 0.7 104.4 1.4 ; 
            RECT 105.14 0.85 106.96 1.11 ; 
            RECT 105.14 1.73 106.96 1.99 ; 
            RECT 105.41 2.17 106.69 2.43 ; 
            RECT 105.14 0.85 105.3 1.55 ; 
            RECT 105.97 1.29 106.13 1.99 ; 
            RECT 106.8 0.85 106.96 1.55 ; 
            RECT 107.7 0.85 109.52 1.11 ; 
            RECT 107.7 1.73 109.52 1.99 ; 
            RECT 107.97 2.17 109.25 2.43 ; 
            RECT 107.7 0.85 107.86 1.55 ; 
            RECT 108.53 1.29 108.69 1.99 ; 
            RECT 109.36 0.85 109.52 1.55 ; 
            RECT 110.26 0.7 114.38 0.96 ; 
            RECT 110.26 1.58 114.38 1.84 ; 
            RECT 110.53 2.02 114.11 2.28 ; 
            RECT 110.26 0.7 110.42 1.4 ; 
            RECT 112.24 1.14 112.4 1.84 ; 
            RECT 114.22 0.7 114.38 1.4 ; 
            RECT 115.12 0.7 119.24 0.96 ; 
            RECT 115.12 1.58 119.24 1.84 ; 
            RECT 115.39 2.02 118.97 2.28 ; 
            RECT 115.12 0.7 115.28 1.4 ; 
            RECT 117.1 1.14 117.26 1.84 ; 
            RECT 119.08 0.7 119.24 1.4 ; 
            RECT 119.98 0.85 121.8 1.11 ; 
            RECT 119.98 1.73 121.8 1.99 ; 
            RECT 120.25 2.17 121.53 2.43 ; 
            RECT 119.98 0.85 120.14 1.55 ; 
            RECT 120.81 1.29 120.97 1.99 ; 
            RECT 121.64 0.85 121.8 1.55 ; 
            RECT 122.54 0.85 124.36 1.11 ; 
            RECT 122.54 1.73 124.36 1.99 ; 
            RECT 122.81 2.17 124.09 2.43 ; 
            RECT 122.54 0.85 122.7 1.55 ; 
            RECT 123.37 1.29 123.53 1.99 ; 
            RECT 124.2 0.85 124.36 1.55 ; 
            RECT 125.1 0.7 129.22 0.96 ; 
            RECT 125.1 1.58 129.22 1.84 ; 
            RECT 125.37 2.02 128.95 2.28 ; 
            RECT 125.1 0.7 125.26 1.4 ; 
            RECT 127.08 1.14 127.24 1.84 ; 
            RECT 129.06 0.7 129.22 1.4 ; 
            RECT 129.96 0.7 134.08 0.96 ; 
            RECT 129.96 1.58 134.08 1.84 ; 
            RECT 130.23 2.02 133.81 2.28 ; 
            RECT 129.96 0.7 130.12 1.4 ; 
            RECT 131.94 1.14 132.1 1.84 ; 
            RECT 133.92 0.7 134.08 1.4 ; 
            RECT 1.22 9.54 3.04 9.8 ; 
            RECT 1.22 10.42 3.04 10.68 ; 
            RECT 1.49 10.86 2.77 11.12 ; 
            RECT 1.22 9.54 1.38 10.24 ; 
            RECT 2.05 9.98 2.21 10.68 ; 
            RECT 2.88 9.54 3.04 10.24 ; 
            RECT 3.78 9.5 5.6 9.76 ; 
            RECT 3.78 11.06 5.6 11.32 ; 
            RECT 4.05 11.5 5.33 11.76 ; 
            RECT 3.78 9.5 3.94 10.88 ; 
            RECT 4.61 9.94 4.77 11.32 ; 
            RECT 5.44 9.5 5.6 10.88 ; 
            RECT 6.34 9.5 8.16 9.76 ; 
            RECT 6.34 11.06 8.16 11.32 ; 
            RECT 6.61 11.5 7.89 11.76 ; 
            RECT 6.34 9.5 6.5 10.88 ; 
            RECT 7.17 9.94 7.33 11.32 ; 
            RECT 8 9.5 8.16 10.88 ; 
            RECT 8.9 9.54 10.72 9.8 ; 
            RECT 8.9 10.42 10.72 10.68 ; 
            RECT 9.17 10.86 10.45 11.12 ; 
            RECT 8.9 9.54 9.06 10.24 ; 
            RECT 9.73 9.98 9.89 10.68 ; 
            RECT 10.56 9.54 10.72 10.24 ; 
            RECT 11.46 9.5 13.28 9.76 ; 
            RECT 11.46 11.06 13.28 11.32 ; 
            RECT 11.73 11.5 13.01 11.76 ; 
            RECT 11.46 9.5 11.62 10.88 ; 
            RECT 12.29 9.94 12.45 11.32 ; 
            RECT 13.12 9.5 13.28 10.88 ; 
            RECT 14.02 9.5 15.84 9.76 ; 
            RECT 14.02 11.06 15.84 11.32 ; 
            RECT 14.29 11.5 15.57 11.76 ; 
            RECT 14.02 9.5 14.18 10.88 ; 
            RECT 14.85 9.94 15.01 11.32 ; 
            RECT 15.68 9.5 15.84 10.88 ; 
            RECT 16.58 9.54 18.4 9.8 ; 
            RECT 16.58 10.42 18.4 10.68 ; 
            RECT 16.85 10.86 18.13 11.12 ; 
            RECT 16.58 9.54 16.74 10.24 ; 
            RECT 17.41 9.98 17.57 10.68 ; 
            RECT 18.24 9.54 18.4 10.24 ; 
            RECT 19.14 9.54 20.96 9.8 ; 
            RECT 19.14 10.42 20.96 10.68 ; 
            RECT 19.41 10.86 20.69 11.12 ; 
            RECT 19.14 9.54 19.3 10.24 ; 
            RECT 19.97 9.98 20.13 10.68 ; 
            RECT 20.8 9.54 20.96 10.24 ; 
            RECT 21.7 9.54 23.52 9.8 ; 
            RECT 21.7 10.42 23.52 10.68 ; 
            RECT 21.97 10.86 23.25 11.12 ; 
            RECT 21.7 9.54 21.86 10.24 ; 
            RECT 22.53 9.98 22.69 10.68 ; 
            RECT 23.36 9.54 23.52 10.24 ; 
            RECT 24.26 9.54 26.08 9.8 ; 
            RECT 24.26 10.42 26.08 10.68 ; 
            RECT 24.53 10.86 25.81 11.12 ; 
            RECT 24.26 9.54 24.42 10.24 ; 
            RECT 25.09 9.98 25.25 10.68 ; 
            RECT 25.92 9.54 26.08 10.24 ; 
            RECT 26.82 9.39 28.64 9.65 ; 
            RECT 26.82 10.27 28.64 10.53 ; 
            RECT 27.09 10.71 28.37 10.97 ; 
            RECT 26.82 9.39 26.98 10.09 ; 
            RECT 27.65 9.83 27.81 10.53 ; 
            RECT 28.48 9.39 28.64 10.09 ; 
            RECT 29.38 9.5 31.2 9.76 ; 
            RECT 29.38 11.06 31.2 11.32 ; 
            RECT 29.65 11.5 30.93 11.76 ; 
            RECT 29.38 9.5 29.54 10.88 ; 
            RECT 30.21 9.94 30.37 11.32 ; 
            RECT 31.04 9.5 31.2 10.88 ; 
            RECT 31.94 9.5 33.76 9.76 ; 
            RECT 31.94 11.06 33.76 11.32 ; 
            RECT 32.21 11.5 33.49 11.76 ; 
            RECT 31.94 9.5 32.1 10.88 ; 
            RECT 32.77 9.94 32.93 11.32 ; 
            RECT 33.6 9.5 33.76 10.88 ; 
            RECT 34.5 9.39 36.32 9.65 ; 
            RECT 34.5 10.27 36.32 10.53 ; 
            RECT 34.77 10.71 36.05 10.97 ; 
            RECT 34.5 9.39 34.66 10.09 ; 
            RECT 35.33 9.83 35.49 10.53 ; 
            RECT 36.16 9.39 36.32 10.09 ; 
            RECT 37.06 9.39 38.88 9.65 ; 
            RECT 37.06 10.27 38.88 10.53 ; 
            RECT 37.33 10.71 38.61 10.97 ; 
            RECT 37.06 9.39 37.22 10.09 ; 
            RECT 37.89 9.83 38.05 10.53 ; 
            RECT 38.72 9.39 38.88 10.09 ; 
            RECT 39.62 9.54 41.44 9.8 ; 
            RECT 39.62 10.42 41.44 10.68 ; 
            RECT 39.89 10.86 41.17 11.12 ; 
            RECT 39.62 9.54 39.78 10.24 ; 
            RECT 40.45 9.98 40.61 10.68 ; 
            RECT 41.28 9.54 41.44 10.24 ; 
            RECT 42.18 9.54 44 9.8 ; 
            RECT 42.18 10.42 44 10.68 ; 
            RECT 42.45 10.86 43.73 11.12 ; 
            RECT 42.18 9.54 42.34 10.24 ; 
            RECT 43.01 9.98 43.17 10.68 ; 
            RECT 43.84 9.54 44 10.24 ; 
            RECT 44.74 9.54 46.56 9.8 ; 
            RECT 44.74 10.42 46.56 10.68 ; 
            RECT 45.01 10.86 46.29 11.12 ; 
            RECT 44.74 9.54 44.9 10.24 ; 
            RECT 45.57 9.98 45.73 10.68 ; 
            RECT 46.4 9.54 46.56 10.24 ; 
            RECT 47.3 9.39 49.12 9.65 ; 
            RECT 47.3 10.27 49.12 10.53 ; 
            RECT 47.57 10.71 48.85 10.97 ; 
            RECT 47.3 9.39 47.46 10.09 ; 
            RECT 48.13 9.83 48.29 10.53 ; 
            RECT 48.96 9.39 49.12 10.09 ; 
            RECT 49.86 9.5 51.68 9.76 ; 
            RECT 49.86 11.06 51.68 11.32 ; 
            RECT 50.13 11.5 51.41 11.76 ; 
            RECT 49.86 9.5 50.02 10.88 ; 
            RECT 50.69 9.94 50.85 11.32 ; 
            RECT 51.52 9.5 51.68 10.88 ; 
            RECT 52.42 9.5 54.24 9.76 ; 
            RECT 52.42 11.06 54.24 11.32 ; 
            RECT 52.69 11.5 53.97 11.76 ; 
            RECT 52.42 9.5 52.58 10.88 ; 
            RECT 53.25 9.94 53.41 11.32 ; 
            RECT 54.08 9.5 54.24 10.88 ; 
            RECT 54.98 9.54 56.8 9.8 ; 
            RECT 54.98 10.42 56.8 10.68 ; 
            RECT 55.25 10.86 56.53 11.12 ; 
            RECT 54.98 9.54 55.14 10.24 ; 
            RECT 55.81 9.98 55.97 10.68 ; 
            RECT 56.64 9.54 56.8 10.24 ; 
            RECT 57.54 9.5 59.36 9.76 ; 
            RECT 57.54 11.06 59.36 11.32 ; 
            RECT 57.81 11.5 59.09 11.76 ; 
            RECT 57.54 9.5 57.7 10.88 ; 
            RECT 58.37 9.94 58.53 11.32 ; 
            RECT 59.2 9.5 59.36 10.88 ; 
            RECT 60.1 9.5 61.92 9.76 ; 
            RECT 60.1 11.06 61.92 11.32 ; 
            RECT 60.37 11.5 61.65 11.76 ; 
            RECT 60.1 9.5 60.26 10.88 ; 
            RECT 60.93 9.94 61.09 11.32 ; 
            RECT 61.76 9.5 61.92 10.88 ; 
            RECT 62.66 9.54 64.48 9.8 ; 
            RECT 62.66 10.42 64.48 10.68 ; 
            RECT 62.93 10.86 64.21 11.12 ; 
            RECT 62.66 9.54 62.82 10.24 ; 
            RECT 63.49 9.98 63.65 10.68 ; 
            RECT 64.32 9.54 64.48 10.24 ; 
            RECT 65.22 9.5 67.04 9.76 ; 
            RECT 65.22 11.06 67.04 11.32 ; 
            RECT 65.49 11.5 66.77 11.76 ; 
            RECT 65.22 9.5 65.38 10.88 ; 
            RECT 66.05 9.94 66.21 11.32 ; 
            RECT 66.88 9.5 67.04 10.88 ; 
            RECT 67.78 9.5 69.6 9.76 ; 
            RECT 67.78 11.06 69.6 11.32 ; 
            RECT 68.05 11.5 69.33 11.76 ; 
            RECT 67.78 9.5 67.94 10.88 ; 
            RECT 68.61 9.94 68.77 11.32 ; 
            RECT 69.44 9.5 69.6 10.88 ; 
            RECT 70.34 9.5 72.16 9.76 ; 
            RECT 70.34 11.06 72.16 11.32 ; 
            RECT 70.61 11.5 71.89 11.76 ; 
            RECT 70.34 9.5 70.5 10.88 ; 
            RECT 71.17 9.94 71.33 11.32 ; 
            RECT 72 9.5 72.16 10.88 ; 
            RECT 72.9 9.5 74.72 9.76 ; 
            RECT 72.9 11.06 74.72 11.32 ; 
            RECT 73.17 11.5 74.45 11.76 ; 
            RECT 72.9 9.5 73.06 10.88 ; 
            RECT 73.73 9.94 73.89 11.32 ; 
            RECT 74.56 9.5 74.72 10.88 ; 
            RECT 75.46 9.39 79.58 9.65 ; 
            RECT 75.46 10.27 79.58 10.53 ; 
            RECT 75.73 10.71 79.31 10.97 ; 
            RECT 75.46 9.39 75.62 10.09 ; 
            RECT 77.44 9.83 77.6 10.53 ; 
            RECT 79.42 9.39 79.58 10.09 ; 
            RECT 80.32 9.39 84.44 9.65 ; 
            RECT 80.32 10.27 84.44 10.53 ; 
            RECT 80.59 10.71 84.17 10.97 ; 
            RECT 80.32 9.39 80.48 10.09 ; 
            RECT 82.3 9.83 82.46 10.53 ; 
            RECT 84.28 9.39 84.44 10.09 ; 
            RECT 85.18 9.5 87 9.76 ; 
            RECT 85.18 11.06 87 11.32 ; 
            RECT 85.45 11.5 86.73 11.76 ; 
            RECT 85.18 9.5 85.34 10.88 ; 
            RECT 86.01 9.94 86.17 11.32 ; 
            RECT 86.84 9.5 87 10.88 ; 
            RECT 87.74 9.5 89.56 9.76 ; 
            RECT 87.74 11.06 89.56 11.32 ; 
            RECT 88.01 11.5 89.29 11.76 ; 
            RECT 87.74 9.5 87.9 10.88 ; 
            RECT 88.57 9.94 88.73 11.32 ; 
            RECT 89.4 9.5 89.56 10.88 ; 
            RECT 90.3 9.39 94.42 9.65 ; 
            RECT 90.3 10.27 94.42 10.53 ; 
            RECT 90.57 10.71 94.15 10.97 ; 
            RECT 90.3 9.39 90.46 10.09 ; 
            RECT 92.28 9.83 92.44 10.53 ; 
            RECT 94.26 9.39 94.42 10.09 ; 
            RECT 95.16 9.39 99.28 9.65 ; 
            RECT 95.16 10.27 99.28 10.53 ; 
            RECT 95.43 10.71 99.01 10.97 ; 
            RECT 95.16 9.39 95.32 10.09 ; 
            RECT 97.14 9.83 97.3 10.53 ; 
            RECT 99.12 9.39 99.28 10.09 ; 
            RECT 100.02 9.5 101.84 9.76 ; 
            RECT 100.02 11.06 101.84 11.32 ; 
            RECT 100.29 11.5 101.57 11.76 ; 
            RECT 100.02 9.5 100.18 10.88 ; 
            RECT 100.85 9.94 101.01 11.32 ; 
            RECT 101.68 9.5 101.84 10.88 ; 
            RECT 102.58 9.5 104.4 9.76 ; 
            RECT 102.58 11.06 104.4 11.32 ; 
            RECT 102.85 11.5 104.13 11.76 ; 
            RECT 102.58 9.5 102.74 10.88 ; 
            RECT 103.41 9.94 103.57 11.32 ; 
            RECT 104.24 9.5 104.4 10.88 ; 
            RECT 105.14 9.5 106.96 9.76 ; 
            RECT 105.14 11.06 106.96 11.32 ; 
            RECT 105.41 11.5 106.69 11.76 ; 
            RECT 105.14 9.5 105.3 10.88 ; 
            RECT 105.97 9.94 106.13 11.32 ; 
            RECT 106.8 9.5 106.96 10.88 ; 
            RECT 107.7 9.5 109.52 9.76 ; 
            RECT 107.7 11.06 109.52 11.32 ; 
            RECT 107.97 11.5 109.25 11.76 ; 
            RECT 107.7 9.5 107.86 10.88 ; 
            RECT 108.53 9.94 108.69 11.32 ; 
            RECT 109.36 9.5 109.52 10.88 ; 
            RECT 110.26 9.39 114.38 9.65 ; 
            RECT 110.26 10.27 114.38 10.53 ; 
            RECT 110.53 10.71 114.11 10.97 ; 
            RECT 110.26 9.39 110.42 10.09 ; 
            RECT 112.24 9.83 112.4 10.53 ; 
            RECT 114.22 9.39 114.38 10.09 ; 
            RECT 115.12 9.39 119.24 9.65 ; 
            RECT 115.12 10.27 119.24 10.53 ; 
            RECT 115.39 10.71 118.97 10.97 ; 
            RECT 115.12 9.39 115.28 10.09 ; 
            RECT 117.1 9.83 117.26 10.53 ; 
            RECT 119.08 9.39 119.24 10.09 ; 
            RECT 119.98 9.5 121.8 9.76 ; 
            RECT 119.98 11.06 121.8 11.32 ; 
            RECT 120.25 11.5 121.53 11.76 ; 
            RECT 119.98 9.5 120.14 10.88 ; 
            RECT 120.81 9.94 120.97 11.32 ; 
            RECT 121.64 9.5 121.8 10.88 ; 
            RECT 122.54 9.5 124.36 9.76 ; 
            RECT 122.54 11.06 124.36 11.32 ; 
            RECT 122.81 11.5 124.09 11.76 ; 
            RECT 122.54 9.5 122.7 10.88 ; 
            RECT 123.37 9.94 123.53 11.32 ; 
            RECT 124.2 9.5 124.36 10.88 ; 
            RECT 125.1 9.39 129.22 9.65 ; 
            RECT 125.1 10.27 129.22 10.53 ; 
            RECT 125.37 10.71 128.95 10.97 ; 
            RECT 125.1 9.39 125.26 10.09 ; 
            RECT 127.08 9.83 127.24 10.53 ; 
            RECT 129.06 9.39 129.22 10.09 ; 
            RECT 129.96 9.39 134.08 9.65 ; 
            RECT 129.96 10.27 134.08 10.53 ; 
            RECT 130.23 10.71 133.81 10.97 ; 
            RECT 129.96 9.39 130.12 10.09 ; 
            RECT 131.94 9.83 132.1 10.53 ; 
            RECT 133.92 9.39 134.08 10.09 ; 
    END 
END clock_generator 
END LIBRARY 

