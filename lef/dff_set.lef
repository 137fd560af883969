VERSION 5.8 ; 
MACRO dff_set
    CLASS BLOCK  ;
    FOREIGN dff_set 0 0 ;
    ORIGIN 0 0 ;
    SIZE 32.42 BY 11.93 ;
    PIN CK 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.985 3.66 30.645 3.92 ; 
        END 
    END CK 
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.845 6.66 9.245 6.92 ; 
        END 
    END D 
    PIN Q 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 23.23 6.16 27.875 6.42 ; 
        END 
    END Q 
    PIN SET 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.545 4.66 15.285 4.92 ; 
        END 
    END SET 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.05 32.16 0.31 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 11.41 32.16 11.67 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 2 2.005 2.26 3.935 ; 
            RECT 2.765 1.565 3.025 4.435 ; 
            RECT 4.56 2.005 4.82 4.935 ; 
            RECT 5.325 1.565 5.585 5.435 ; 
            RECT 7.12 2.005 7.38 5.935 ; 
            RECT 7.885 1.565 8.145 6.435 ; 
            RECT 8.915 0.685 9.175 6.935 ; 
            RECT 9.89 2.005 10.15 3.935 ; 
            RECT 10.445 1.565 10.705 6.935 ; 
            RECT 12.45 2.005 12.71 6.935 ; 
            RECT 11.475 1.565 11.735 5.935 ; 
            RECT 15.01 2.005 15.27 4.935 ; 
            RECT 15.565 1.565 15.825 5.935 ; 
            RECT 16.595 0.685 16.855 6.435 ; 
            RECT 17.57 2.005 17.83 4.435 ; 
            RECT 18.125 1.565 18.385 6.935 ; 
            RECT 19.155 0.685 19.415 5.935 ; 
            RECT 20.13 2.005 20.39 4.435 ; 
            RECT 20.685 1.565 20.945 4.935 ; 
            RECT 21.715 0.835 21.975 5.935 ; 
            RECT 22.48 2.155 22.74 4.935 ; 
            RECT 23.245 1.715 23.505 6.435 ; 
            RECT 25.04 2.155 25.3 5.435 ; 
            RECT 25.805 1.715 26.065 5.935 ; 
            RECT 27.6 2.005 27.86 6.435 ; 
            RECT 28.365 1.565 28.625 5.435 ; 
            RECT 29.395 0.685 29.655 5.435 ; 
            RECT 30.37 2.005 30.63 3.935 ; 
            RECT 30.925 1.565 31.185 4.935 ; 
            RECT 2 3.645 2.26 10.135 ; 
            RECT 2.765 4.145 3.025 9.695 ; 
            RECT 4.56 4.645 4.82 10.135 ; 
            RECT 5.325 5.145 5.585 9.695 ; 
            RECT 7.12 5.645 7.38 10.135 ; 
            RECT 7.885 6.145 8.145 9.695 ; 
            RECT 8.915 6.645 9.175 8.665 ; 
            RECT 9.42 4.145 9.68 9.985 ; 
            RECT 10.445 6.645 10.705 9.545 ; 
            RECT 11.98 4.645 12.24 10.775 ; 
            RECT 13.005 7.145 13.265 10.335 ; 
            RECT 14.035 7.145 14.295 8.775 ; 
            RECT 14.54 6.645 14.8 10.775 ; 
            RECT 15.565 5.645 15.825 10.335 ; 
            RECT 16.595 6.145 16.855 8.665 ; 
            RECT 17.1 3.645 17.36 9.985 ; 
            RECT 18.125 6.645 18.385 9.545 ; 
            RECT 19.155 5.645 19.415 8.665 ; 
            RECT 19.66 3.645 19.92 9.985 ; 
            RECT 20.685 4.645 20.945 9.545 ; 
            RECT 22.48 4.645 22.74 10.135 ; 
            RECT 23.245 6.145 23.505 9.695 ; 
            RECT 25.04 5.145 25.3 10.135 ; 
            RECT 24.275 6.145 24.535 9.695 ; 
            RECT 27.6 6.145 27.86 10.135 ; 
            RECT 28.365 5.145 28.625 9.695 ; 
            RECT 29.395 5.145 29.655 8.665 ; 
            RECT 29.9 4.145 30.16 9.985 ; 
            RECT 30.925 4.645 31.185 9.545 ; 
        LAYER Metal1 ;
            RECT 1.22 0.21 1.48 0.96 ; 
            RECT 3.78 0.21 4.04 0.96 ; 
            RECT 6.34 0.21 6.6 0.96 ; 
            RECT 11.46 0.21 11.72 0.96 ; 
            RECT 14.02 0.21 14.28 0.96 ; 
            RECT 24.26 0.21 24.52 1.11 ; 
            RECT 26.82 0.21 27.08 0.96 ; 
            RECT 1.22 7.9 1.48 8.8 ; 
            RECT 3.78 7.9 4.04 8.8 ; 
            RECT 6.34 7.9 6.6 8.8 ; 
            RECT 11.46 7.9 11.72 8.76 ; 
            RECT 21.7 7.9 21.96 8.8 ; 
            RECT 24.26 7.9 24.52 8.8 ; 
            RECT 26.82 7.9 27.08 8.8 ; 
            RECT 2.75 4.16 30.175 4.42 ; 
            RECT 10.43 6.66 18.4 6.92 ; 
            RECT 7.105 5.66 19.43 5.92 ; 
            RECT 7.87 6.16 16.87 6.42 ; 
            RECT 12.99 7.16 14.31 7.42 ; 
            RECT 20.67 4.66 31.2 4.92 ; 
            RECT 28.35 5.16 29.67 5.42 ; 
            RECT 5.31 5.16 25.315 5.42 ; 
            RECT 21.7 5.66 26.08 5.92 ; 
            RECT 0.26 3.08 32.16 3.34 ; 
            RECT 0.26 0.31 0.52 3.08 ; 
            RECT 31.9 0.31 32.16 3.08 ; 
            RECT 0.26 7.74 32.16 8 ; 
            RECT 0.26 8 0.52 11.41 ; 
            RECT 31.9 8 32.16 11.41 ; 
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
            RECT 21.7 0.85 23.52 1.11 ; 
            RECT 21.7 1.73 23.52 1.99 ; 
            RECT 21.97 2.17 23.25 2.43 ; 
            RECT 21.7 0.85 21.86 1.55 ; 
            RECT 22.53 1.29 22.69 1.99 ; 
            RECT 23.36 0.85 23.52 1.55 ; 
            RECT 24.26 0.85 26.08 1.11 ; 
            RECT 24.26 1.73 26.08 1.99 ; 
            RECT 24.53 2.17 25.81 2.43 ; 
            RECT 24.26 0.85 24.42 1.55 ; 
            RECT 25.09 1.29 25.25 1.99 ; 
            RECT 25.92 0.85 26.08 1.55 ; 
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
            RECT 1.22 8.54 3.04 8.8 ; 
            RECT 1.22 9.42 3.04 9.68 ; 
            RECT 1.49 9.86 2.77 10.12 ; 
            RECT 1.22 8.54 1.38 9.24 ; 
            RECT 2.05 8.98 2.21 9.68 ; 
            RECT 2.88 8.54 3.04 9.24 ; 
            RECT 3.78 8.54 5.6 8.8 ; 
            RECT 3.78 9.42 5.6 9.68 ; 
            RECT 4.05 9.86 5.33 10.12 ; 
            RECT 3.78 8.54 3.94 9.24 ; 
            RECT 4.61 8.98 4.77 9.68 ; 
            RECT 5.44 8.54 5.6 9.24 ; 
            RECT 6.34 8.54 8.16 8.8 ; 
            RECT 6.34 9.42 8.16 9.68 ; 
            RECT 6.61 9.86 7.89 10.12 ; 
            RECT 6.34 8.54 6.5 9.24 ; 
            RECT 7.17 8.98 7.33 9.68 ; 
            RECT 8 8.54 8.16 9.24 ; 
            RECT 8.9 8.39 10.72 8.65 ; 
            RECT 8.9 9.27 10.72 9.53 ; 
            RECT 9.17 9.71 10.45 9.97 ; 
            RECT 8.9 8.39 9.06 9.09 ; 
            RECT 9.73 8.83 9.89 9.53 ; 
            RECT 10.56 8.39 10.72 9.09 ; 
            RECT 11.46 8.5 13.28 8.76 ; 
            RECT 11.46 10.06 13.28 10.32 ; 
            RECT 11.73 10.5 13.01 10.76 ; 
            RECT 11.46 8.5 11.62 9.88 ; 
            RECT 12.29 8.94 12.45 10.32 ; 
            RECT 13.12 8.5 13.28 9.88 ; 
            RECT 14.02 8.5 15.84 8.76 ; 
            RECT 14.02 10.06 15.84 10.32 ; 
            RECT 14.29 10.5 15.57 10.76 ; 
            RECT 14.02 8.5 14.18 9.88 ; 
            RECT 14.85 8.94 15.01 10.32 ; 
            RECT 15.68 8.5 15.84 9.88 ; 
            RECT 16.58 8.39 18.4 8.65 ; 
            RECT 16.58 9.27 18.4 9.53 ; 
            RECT 16.85 9.71 18.13 9.97 ; 
            RECT 16.58 8.39 16.74 9.09 ; 
            RECT 17.41 8.83 17.57 9.53 ; 
            RECT 18.24 8.39 18.4 9.09 ; 
            RECT 19.14 8.39 20.96 8.65 ; 
            RECT 19.14 9.27 20.96 9.53 ; 
            RECT 19.41 9.71 20.69 9.97 ; 
            RECT 19.14 8.39 19.3 9.09 ; 
            RECT 19.97 8.83 20.13 9.53 ; 
            RECT 20.8 8.39 20.96 9.09 ; 
            RECT 21.7 8.54 23.52 8.8 ; 
            RECT 21.7 9.42 23.52 9.68 ; 
            RECT 21.97 9.86 23.25 10.12 ; 
            RECT 21.7 8.54 21.86 9.24 ; 
            RECT 22.53 8.98 22.69 9.68 ; 
            RECT 23.36 8.54 23.52 9.24 ; 
            RECT 24.26 8.54 26.08 8.8 ; 
            RECT 24.26 9.42 26.08 9.68 ; 
            RECT 24.53 9.86 25.81 10.12 ; 
            RECT 24.26 8.54 24.42 9.24 ; 
            RECT 25.09 8.98 25.25 9.68 ; 
            RECT 25.92 8.54 26.08 9.24 ; 
            RECT 26.82 8.54 28.64 8.8 ; 
            RECT 26.82 9.42 28.64 9.68 ; 
            RECT 27.09 9.86 28.37 10.12 ; 
            RECT 26.82 8.54 26.98 9.24 ; 
            RECT 27.65 8.98 27.81 9.68 ; 
            RECT 28.48 8.54 28.64 9.24 ; 
            RECT 29.38 8.39 31.2 8.65 ; 
            RECT 29.38 9.27 31.2 9.53 ; 
            RECT 29.65 9.71 30.93 9.97 ; 
            RECT 29.38 8.39 29.54 9.09 ; 
            RECT 30.21 8.83 30.37 9.53 ; 
            RECT 31.04 8.39 31.2 9.09 ; 
    END 
END dff_set 
END LIBRARY 

