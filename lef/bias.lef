VERSION 5.8 ; 
MACRO bias
    CLASS BLOCK  ;
    FOREIGN bias 0 0 ;
    ORIGIN 0 0 ;
    SIZE 133.58 BY 23.32 ;
    PIN IBIAS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 132.98 21.02 133.58 21.32 ; 
        END 
    END IBIAS 
    PIN PD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 132.98 20.02 133.58 20.32 ; 
        END 
    END PD 
    PIN PDB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 132.98 17.02 133.58 17.32 ; 
        END 
    END PDB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 0.6 0.3 ; 
                RECT 132.98 0 133.58 0.3 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 1 0.6 1.3 ; 
                RECT 132.98 1 133.58 1.3 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal2 ;
            RECT 104.35 3.63 104.65 4.13 ; 
            RECT 106.59 3.63 106.89 4.13 ; 
            RECT 4.57 5.01 4.87 5.51 ; 
            RECT 111.1 4.8 111.4 5.3 ; 
            RECT 117.04 4.8 117.34 5.3 ; 
            RECT 122.98 4.8 123.28 5.3 ; 
            RECT 128.92 4.8 129.22 5.3 ; 
            RECT 4.04 4.57 4.34 5.07 ; 
            RECT 4.84 3.69 5.14 4.19 ; 
            RECT 111.63 4.36 111.93 4.86 ; 
            RECT 112.45 3.48 112.75 3.98 ; 
            RECT 117.57 4.36 117.87 4.86 ; 
            RECT 116.77 3.48 117.07 3.98 ; 
            RECT 123.51 4.36 123.81 4.86 ; 
            RECT 122.71 3.48 123.01 3.98 ; 
            RECT 129.45 4.36 129.75 4.86 ; 
            RECT 128.65 3.48 128.95 3.98 ; 
            RECT 5.8 2.94 6.1 3.44 ; 
            RECT 109.87 2.73 110.17 3.23 ; 
            RECT 115.81 2.73 116.11 3.23 ; 
            RECT 121.75 2.73 122.05 3.23 ; 
            RECT 127.69 2.73 127.99 3.23 ; 
            RECT 107.125 2.73 107.425 3.23 ; 
            RECT 19.75 3.78 20.05 4.28 ; 
            RECT 20.3 2.94 20.6 3.44 ; 
            RECT 81.48 8.25 81.78 8.75 ; 
            RECT 82.01 7.81 82.31 8.31 ; 
            RECT 97.555 3.53 97.855 4.03 ; 
            RECT 48.43 4.91 48.73 5.41 ; 
            RECT 47.9 4.47 48.2 4.97 ; 
            RECT 28.46 3.59 28.76 4.09 ; 
            RECT 101.07 2.73 101.37 3.23 ; 
            RECT 27.5 2.94 27.8 3.44 ; 
            RECT 76.89 3.72 77.19 4.22 ; 
            RECT 77.85 2.73 78.15 3.23 ; 
            RECT 9.51 6.5 24.09 6.78 ; 
            RECT 9.51 6.99 24.09 7.27 ; 
            RECT 53.16 8.14 77.26 8.42 ; 
            RECT 53.16 8.63 77.26 8.91 ; 
            RECT 53.16 9.12 77.26 9.4 ; 
        LAYER Metal3 ;
            RECT 104.35 3.73 104.65 22.32 ; 
            RECT 106.59 1 106.89 4.03 ; 
            RECT 4.57 5.11 4.87 17.32 ; 
            RECT 111.1 4.9 111.4 19.32 ; 
            RECT 117.04 4.9 117.34 17.32 ; 
            RECT 122.98 4.9 123.28 20.32 ; 
            RECT 128.92 4.9 129.22 20.32 ; 
            RECT 4.04 4.67 4.34 16.32 ; 
            RECT 4.84 0 5.14 4.09 ; 
            RECT 111.63 4.46 111.93 16.32 ; 
            RECT 112.45 3.58 112.75 23.32 ; 
            RECT 117.57 4.46 117.87 23.32 ; 
            RECT 116.77 1 117.07 3.88 ; 
            RECT 123.51 4.46 123.81 18.32 ; 
            RECT 122.71 1 123.01 3.88 ; 
            RECT 129.45 4.46 129.75 19.32 ; 
            RECT 128.65 1 128.95 3.88 ; 
            RECT 5.8 0 6.1 3.34 ; 
            RECT 109.87 1 110.17 3.13 ; 
            RECT 115.81 1 116.11 3.13 ; 
            RECT 121.75 1 122.05 3.13 ; 
            RECT 127.69 1 127.99 3.13 ; 
            RECT 107.125 1 107.425 3.13 ; 
            RECT 19.75 0 20.05 4.18 ; 
            RECT 23.79 6.98 24.09 16.32 ; 
            RECT 23.24 6.49 23.54 18.32 ; 
            RECT 20.3 0 20.6 3.34 ; 
            RECT 81.48 8.35 81.78 18.32 ; 
            RECT 82.01 7.91 82.31 16.32 ; 
            RECT 97.555 3.63 97.855 22.32 ; 
            RECT 48.43 5.01 48.73 20.32 ; 
            RECT 47.9 4.57 48.2 19.32 ; 
            RECT 28.46 0 28.76 3.99 ; 
            RECT 101.07 1 101.37 3.13 ; 
            RECT 27.5 0 27.8 3.34 ; 
            RECT 76.89 1 77.19 4.12 ; 
            RECT 73.97 9.11 74.27 18.32 ; 
            RECT 65.06 8.13 65.36 21.32 ; 
            RECT 76.96 8.62 77.26 19.32 ; 
            RECT 77.85 1 78.15 3.13 ; 
        LAYER Metal4 ;
            RECT 65.06 21.02 133.58 21.32 ; 
            RECT 48.43 20.02 133.58 20.32 ; 
            RECT 4.57 17.02 133.58 17.32 ; 
            RECT 97.555 22.02 104.65 22.32 ; 
            RECT 112.45 23.02 117.87 23.32 ; 
            RECT 47.9 19.02 129.75 19.32 ; 
            RECT 0 0 133.58 0.3 ; 
            RECT 23.24 18.02 123.81 18.32 ; 
            RECT 4.04 16.02 111.93 16.32 ; 
            RECT 0 1 133.58 1.3 ; 
        LAYER Metal1 ;
            RECT 3.22 3.81 5.14 4.07 ; 
            RECT 3.22 4.69 5.14 4.95 ; 
            RECT 3.49 5.13 4.87 5.39 ; 
            RECT 3.22 3.81 3.38 4.51 ; 
            RECT 4.1 4.25 4.26 4.95 ; 
            RECT 4.98 3.81 5.14 4.51 ; 
            RECT 2.26 3.06 6.1 3.32 ; 
            RECT 2.26 6.04 6.1 6.3 ; 
            RECT 2.26 3.32 2.52 6.04 ; 
            RECT 5.84 3.32 6.1 6.04 ; 
            RECT 9.58 3.9 24.02 4.16 ; 
            RECT 9.58 3.9 9.74 6.3 ; 
            RECT 11.96 3.9 12.12 6.3 ; 
            RECT 16.72 3.9 16.88 6.3 ; 
            RECT 21.48 3.9 21.64 6.3 ; 
            RECT 23.86 3.9 24.02 6.3 ; 
            RECT 14.34 4.34 14.5 7.715 ; 
            RECT 14.315 6.985 14.525 7.275 ; 
            RECT 19.1 4.34 19.26 6.785 ; 
            RECT 19.075 6.495 19.285 6.785 ; 
            RECT 12.23 7.455 21.37 7.715 ; 
            RECT 9.58 3.9 12.12 4.23 ; 
            RECT 21.48 3.9 24.02 4.23 ; 
            RECT 8.62 3.06 24.98 3.32 ; 
            RECT 8.62 8.365 24.98 8.625 ; 
            RECT 8.62 3.32 8.88 8.365 ; 
            RECT 24.72 3.32 24.98 8.365 ; 
            RECT 28.46 3.71 49 3.97 ; 
            RECT 28.46 4.59 49 4.85 ; 
            RECT 28.73 5.03 48.73 5.29 ; 
            RECT 28.46 3.71 28.62 4.41 ; 
            RECT 48.84 4.15 49 4.85 ; 
            RECT 27.5 3.06 49.96 3.32 ; 
            RECT 27.5 5.94 49.96 6.2 ; 
            RECT 27.5 3.32 27.76 5.94 ; 
            RECT 49.7 3.32 49.96 5.94 ; 
            RECT 53.23 3.84 77.19 4.1 ; 
            RECT 53.23 3.84 53.39 7.94 ; 
            RECT 55.61 3.84 55.77 7.94 ; 
            RECT 60.37 3.84 60.53 7.94 ; 
            RECT 65.13 3.84 65.29 7.94 ; 
            RECT 69.89 3.84 70.05 7.94 ; 
            RECT 74.65 3.84 74.81 7.94 ; 
            RECT 77.03 3.84 77.19 7.94 ; 
            RECT 57.99 4.28 58.15 8.425 ; 
            RECT 57.965 8.135 58.175 8.425 ; 
            RECT 62.75 4.28 62.91 9.845 ; 
            RECT 62.725 9.115 62.935 9.405 ; 
            RECT 67.51 4.28 67.67 8.915 ; 
            RECT 67.485 8.625 67.695 8.915 ; 
            RECT 72.27 4.28 72.43 8.425 ; 
            RECT 72.245 8.135 72.455 8.425 ; 
            RECT 55.88 9.585 74.54 9.845 ; 
            RECT 53.23 3.76 55.77 4.02 ; 
            RECT 74.65 3.76 77.19 4.02 ; 
            RECT 52.27 2.85 78.15 3.11 ; 
            RECT 52.27 10.495 78.15 10.755 ; 
            RECT 52.27 3.11 52.53 10.495 ; 
            RECT 77.89 3.11 78.15 10.495 ; 
            RECT 81.21 3.65 100.41 3.91 ; 
            RECT 81.21 7.93 100.41 8.19 ; 
            RECT 81.48 8.37 100.14 8.63 ; 
            RECT 81.21 3.65 81.37 7.75 ; 
            RECT 83.59 4.09 83.75 8.19 ; 
            RECT 85.97 3.65 86.13 7.75 ; 
            RECT 88.35 4.09 88.51 8.19 ; 
            RECT 90.73 3.65 90.89 7.75 ; 
            RECT 93.11 4.09 93.27 8.19 ; 
            RECT 95.49 3.65 95.65 7.75 ; 
            RECT 97.87 4.09 98.03 8.19 ; 
            RECT 100.25 3.65 100.41 7.75 ; 
            RECT 80.25 2.85 101.37 3.11 ; 
            RECT 80.25 9.28 101.37 9.54 ; 
            RECT 80.25 3.11 80.51 9.28 ; 
            RECT 101.11 3.11 101.37 9.28 ; 
            RECT 104.35 13.31 105.53 13.57 ; 
            RECT 105.03 3.75 106.21 4.01 ; 
            RECT 105.71 13.31 106.89 13.57 ; 
            RECT 104.35 3.75 104.85 4.01 ; 
            RECT 106.39 3.75 106.89 4.01 ; 
            RECT 103.47 2.85 107.77 3.11 ; 
            RECT 103.47 14.21 107.77 14.47 ; 
            RECT 103.47 3.11 103.73 14.21 ; 
            RECT 107.51 3.11 107.77 14.21 ; 
            RECT 110.83 3.6 112.75 3.86 ; 
            RECT 110.83 4.48 112.75 4.74 ; 
            RECT 111.1 4.92 112.48 5.18 ; 
            RECT 110.83 3.6 110.99 4.3 ; 
            RECT 111.71 4.04 111.87 4.74 ; 
            RECT 112.59 3.6 112.75 4.3 ; 
            RECT 109.87 2.85 113.71 3.11 ; 
            RECT 109.87 5.83 113.71 6.09 ; 
            RECT 109.87 3.11 110.13 5.83 ; 
            RECT 113.45 3.11 113.71 5.83 ; 
            RECT 116.77 3.6 118.69 3.86 ; 
            RECT 116.77 4.48 118.69 4.74 ; 
            RECT 117.04 4.92 118.42 5.18 ; 
            RECT 116.77 3.6 116.93 4.3 ; 
            RECT 117.65 4.04 117.81 4.74 ; 
            RECT 118.53 3.6 118.69 4.3 ; 
            RECT 115.81 2.85 119.65 3.11 ; 
            RECT 115.81 5.83 119.65 6.09 ; 
            RECT 115.81 3.11 116.07 5.83 ; 
            RECT 119.39 3.11 119.65 5.83 ; 
            RECT 122.71 3.6 124.63 3.86 ; 
            RECT 122.71 4.48 124.63 4.74 ; 
            RECT 122.98 4.92 124.36 5.18 ; 
            RECT 122.71 3.6 122.87 4.3 ; 
            RECT 123.59 4.04 123.75 4.74 ; 
            RECT 124.47 3.6 124.63 4.3 ; 
            RECT 121.75 2.85 125.59 3.11 ; 
            RECT 121.75 5.83 125.59 6.09 ; 
            RECT 121.75 3.11 122.01 5.83 ; 
            RECT 125.33 3.11 125.59 5.83 ; 
            RECT 128.65 3.6 130.57 3.86 ; 
            RECT 128.65 4.48 130.57 4.74 ; 
            RECT 128.92 4.92 130.3 5.18 ; 
            RECT 128.65 3.6 128.81 4.3 ; 
            RECT 129.53 4.04 129.69 4.74 ; 
            RECT 130.41 3.6 130.57 4.3 ; 
            RECT 127.69 2.85 131.53 3.11 ; 
            RECT 127.69 5.83 131.53 6.09 ; 
            RECT 127.69 3.11 127.95 5.83 ; 
            RECT 131.27 3.11 131.53 5.83 ; 
    END 
END bias 
END LIBRARY 

