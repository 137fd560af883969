VERSION 5.8 ; 
MACRO amplifier
    CLASS BLOCK  ;
    FOREIGN amplifier 0 0 ;
    ORIGIN 0 0 ;
    SIZE 214.46 BY 59.385 ;
    PIN IBIAS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 51.085 0.6 51.385 ; 
        END 
    END IBIAS 
    PIN INN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 213.86 56.085 214.46 56.385 ; 
        END 
    END INN 
    PIN INP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 213.86 57.085 214.46 57.385 ; 
        END 
    END INP 
    PIN OUT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 213.86 53.085 214.46 53.385 ; 
        END 
    END OUT 
    PIN PD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 58.085 0.6 58.385 ; 
        END 
    END PD 
    PIN PDB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 52.085 0.6 52.385 ; 
        END 
    END PDB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 0 0.6 0.3 ; 
                RECT 213.86 0 214.46 0.3 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 2 0.6 2.3 ; 
                RECT 213.86 2 214.46 2.3 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal2 ;
            RECT 170.76 4.63 171.06 5.13 ; 
            RECT 175 4.63 175.3 5.13 ; 
            RECT 4.03 6.01 4.33 6.51 ; 
            RECT 158.01 5.8 158.31 6.3 ; 
            RECT 4.84 5.57 5.14 6.07 ; 
            RECT 4.84 4.69 5.14 5.19 ; 
            RECT 157.2 5.36 157.5 5.86 ; 
            RECT 157.2 4.48 157.5 4.98 ; 
            RECT 163.41 11.86 163.71 12.36 ; 
            RECT 163.94 11.42 164.24 11.92 ; 
            RECT 163.14 4.42 163.44 4.92 ; 
            RECT 5.8 3.94 6.1 4.44 ; 
            RECT 156.24 3.73 156.54 4.23 ; 
            RECT 162.18 3.73 162.48 4.23 ; 
            RECT 169.88 3.73 170.18 4.23 ; 
            RECT 132.22 4.825 132.52 5.325 ; 
            RECT 130.88 3.94 131.18 4.44 ; 
            RECT 19.19 4.78 19.49 5.28 ; 
            RECT 19.74 3.94 20.04 4.44 ; 
            RECT 127.31 4.67 127.61 5.17 ; 
            RECT 128.27 3.73 128.57 4.23 ; 
            RECT 9.51 7.5 59.49 7.78 ; 
            RECT 9.51 7.99 59.49 8.27 ; 
            RECT 9.51 8.48 59.49 8.76 ; 
            RECT 63.58 14.19 127.68 14.47 ; 
            RECT 63.58 14.68 127.68 14.96 ; 
            RECT 132.15 24.205 151.25 24.485 ; 
            RECT 132.15 24.695 151.25 24.975 ; 
            RECT 132.15 25.82 151.25 26.1 ; 
            RECT 132.15 26.31 151.25 26.59 ; 
            RECT 132.15 46.255 151.25 46.535 ; 
            RECT 132.15 46.745 151.25 47.025 ; 
            RECT 132.15 47.87 151.25 48.15 ; 
            RECT 132.15 48.36 151.25 48.64 ; 
            RECT 151.25 24.205 151.84 24.485 ; 
            RECT 151.25 46.255 151.84 46.535 ; 
            RECT 151.25 24.695 152.31 24.975 ; 
            RECT 151.25 46.745 152.31 47.025 ; 
            RECT 151.25 25.82 152.78 26.1 ; 
            RECT 151.25 47.87 152.78 48.15 ; 
            RECT 151.25 26.31 153.25 26.59 ; 
            RECT 151.25 48.36 153.25 48.64 ; 
        LAYER Metal3 ;
            RECT 170.76 4.73 171.06 55.385 ; 
            RECT 175 4.73 175.3 59.385 ; 
            RECT 211.23 19.25 211.53 59.385 ; 
            RECT 4.03 6.11 4.33 52.385 ; 
            RECT 158.01 5.9 158.31 58.385 ; 
            RECT 4.84 5.67 5.14 51.385 ; 
            RECT 4.84 0 5.14 5.09 ; 
            RECT 157.2 5.46 157.5 55.385 ; 
            RECT 157.2 2 157.5 4.88 ; 
            RECT 163.41 11.96 163.71 55.385 ; 
            RECT 163.94 11.52 164.24 53.385 ; 
            RECT 163.14 2 163.44 4.82 ; 
            RECT 5.8 0 6.1 4.34 ; 
            RECT 156.24 2 156.54 4.13 ; 
            RECT 162.18 2 162.48 4.13 ; 
            RECT 169.88 2 170.18 4.13 ; 
            RECT 132.22 1 132.52 5.225 ; 
            RECT 132.15 24.195 132.45 54.385 ; 
            RECT 146.195 24.685 146.495 55.385 ; 
            RECT 141.55 25.81 141.85 56.385 ; 
            RECT 142.1 26.3 142.4 57.385 ; 
            RECT 130.88 1 131.18 4.34 ; 
            RECT 178.68 19.25 178.98 53.385 ; 
            RECT 19.19 0 19.49 5.18 ; 
            RECT 19.19 8.47 19.49 51.385 ; 
            RECT 59.19 1 59.49 7.79 ; 
            RECT 58.64 7.98 58.94 53.385 ; 
            RECT 19.74 0 20.04 4.34 ; 
            RECT 127.31 2 127.61 5.07 ; 
            RECT 118.515 14.67 118.815 54.385 ; 
            RECT 127.38 14.18 127.68 55.385 ; 
            RECT 128.27 2 128.57 4.13 ; 
        LAYER Metal4 ;
            RECT 211.23 19.15 211.53 19.65 ; 
            RECT 178.68 19.15 178.98 19.65 ; 
            RECT 118.515 54.085 132.45 54.385 ; 
            RECT 0 51.085 19.49 51.385 ; 
            RECT 141.55 56.085 214.46 56.385 ; 
            RECT 142.1 57.085 214.46 57.385 ; 
            RECT 58.64 53.085 214.46 53.385 ; 
            RECT 0 58.085 158.31 58.385 ; 
            RECT 0 52.085 4.33 52.385 ; 
            RECT 59.19 1 132.52 1.3 ; 
            RECT 0 0 214.46 0.3 ; 
            RECT 0 2 214.46 2.3 ; 
            RECT 127.38 55.085 171.06 55.385 ; 
            RECT 175 59.085 211.53 59.385 ; 
            RECT 178.23 3.8 179.43 35 ; 
            RECT 211.23 18.8 212.43 20 ; 
        LAYER Metal1 ;
            RECT 3.22 4.81 5.14 5.07 ; 
            RECT 3.22 5.69 5.14 5.95 ; 
            RECT 3.49 6.13 4.87 6.39 ; 
            RECT 3.22 4.81 3.38 5.51 ; 
            RECT 4.1 5.25 4.26 5.95 ; 
            RECT 4.98 4.81 5.14 5.51 ; 
            RECT 2.26 4.06 6.1 4.32 ; 
            RECT 2.26 7.04 6.1 7.3 ; 
            RECT 2.26 4.32 2.52 7.04 ; 
            RECT 5.84 4.32 6.1 7.04 ; 
            RECT 9.58 4.9 59.42 5.16 ; 
            RECT 9.58 4.9 9.74 7.3 ; 
            RECT 10.96 4.9 11.12 7.3 ; 
            RECT 13.72 4.9 13.88 7.3 ; 
            RECT 16.48 4.9 16.64 7.3 ; 
            RECT 19.24 4.9 19.4 7.3 ; 
            RECT 22 4.9 22.16 7.3 ; 
            RECT 24.76 4.9 24.92 7.3 ; 
            RECT 27.52 4.9 27.68 7.3 ; 
            RECT 30.28 4.9 30.44 7.3 ; 
            RECT 33.04 4.9 33.2 7.3 ; 
            RECT 35.8 4.9 35.96 7.3 ; 
            RECT 38.56 4.9 38.72 7.3 ; 
            RECT 41.32 4.9 41.48 7.3 ; 
            RECT 44.08 4.9 44.24 7.3 ; 
            RECT 46.84 4.9 47 7.3 ; 
            RECT 49.6 4.9 49.76 7.3 ; 
            RECT 52.36 4.9 52.52 7.3 ; 
            RECT 55.12 4.9 55.28 7.3 ; 
            RECT 57.88 4.9 58.04 7.3 ; 
            RECT 59.26 4.9 59.42 7.3 ; 
            RECT 12.34 5.34 12.5 8.275 ; 
            RECT 12.315 7.985 12.525 8.275 ; 
            RECT 15.1 5.34 15.26 8.275 ; 
            RECT 15.075 7.985 15.285 8.275 ; 
            RECT 17.86 5.34 18.02 8.275 ; 
            RECT 17.835 7.985 18.045 8.275 ; 
            RECT 20.62 5.34 20.78 8.275 ; 
            RECT 20.595 7.985 20.805 8.275 ; 
            RECT 23.38 5.34 23.54 8.275 ; 
            RECT 23.355 7.985 23.565 8.275 ; 
            RECT 26.14 5.34 26.3 7.785 ; 
            RECT 26.115 7.495 26.325 7.785 ; 
            RECT 28.9 5.34 29.06 8.275 ; 
            RECT 28.875 7.985 29.085 8.275 ; 
            RECT 31.66 5.34 31.82 7.785 ; 
            RECT 31.635 7.495 31.845 7.785 ; 
            RECT 34.42 5.34 34.58 9.205 ; 
            RECT 34.395 8.475 34.605 8.765 ; 
            RECT 37.18 5.34 37.34 8.275 ; 
            RECT 37.155 7.985 37.365 8.275 ; 
            RECT 39.94 5.34 40.1 8.275 ; 
            RECT 39.915 7.985 40.125 8.275 ; 
            RECT 42.7 5.34 42.86 7.785 ; 
            RECT 42.675 7.495 42.885 7.785 ; 
            RECT 45.46 5.34 45.62 8.275 ; 
            RECT 45.435 7.985 45.645 8.275 ; 
            RECT 48.22 5.34 48.38 8.275 ; 
            RECT 48.195 7.985 48.405 8.275 ; 
            RECT 50.98 5.34 51.14 8.275 ; 
            RECT 50.955 7.985 51.165 8.275 ; 
            RECT 53.74 5.34 53.9 8.275 ; 
            RECT 53.715 7.985 53.925 8.275 ; 
            RECT 56.5 5.34 56.66 8.275 ; 
            RECT 56.475 7.985 56.685 8.275 ; 
            RECT 11.23 8.945 57.77 9.205 ; 
            RECT 9.58 4.9 11.12 5.23 ; 
            RECT 57.88 4.9 59.42 5.23 ; 
            RECT 8.62 4.06 60.38 4.32 ; 
            RECT 8.62 9.855 60.38 10.115 ; 
            RECT 8.62 4.32 8.88 9.855 ; 
            RECT 60.12 4.32 60.38 9.855 ; 
            RECT 63.65 4.79 127.61 5.05 ; 
            RECT 63.65 4.79 63.81 13.99 ; 
            RECT 70.03 4.79 70.19 13.99 ; 
            RECT 82.79 4.79 82.95 13.99 ; 
            RECT 95.55 4.79 95.71 13.99 ; 
            RECT 108.31 4.79 108.47 13.99 ; 
            RECT 121.07 4.79 121.23 13.99 ; 
            RECT 127.45 4.79 127.61 13.99 ; 
            RECT 76.41 5.23 76.57 15.405 ; 
            RECT 76.385 14.675 76.595 14.965 ; 
            RECT 89.17 5.23 89.33 14.475 ; 
            RECT 89.145 14.185 89.355 14.475 ; 
            RECT 101.93 5.23 102.09 14.475 ; 
            RECT 101.905 14.185 102.115 14.475 ; 
            RECT 114.69 5.23 114.85 15.405 ; 
            RECT 114.665 14.675 114.875 14.965 ; 
            RECT 70.3 15.145 120.96 15.405 ; 
            RECT 63.65 4.76 70.19 5.02 ; 
            RECT 121.07 4.76 127.61 5.02 ; 
            RECT 62.69 3.85 128.57 4.11 ; 
            RECT 62.69 16.055 128.57 16.315 ; 
            RECT 62.69 4.11 62.95 16.055 ; 
            RECT 128.31 4.11 128.57 16.055 ; 
            RECT 132.22 4.945 151.18 5.205 ; 
            RECT 132.22 4.945 132.38 24.005 ; 
            RECT 134.1 4.945 134.26 24.005 ; 
            RECT 137.86 4.945 138.02 24.005 ; 
            RECT 141.62 4.945 141.78 24.005 ; 
            RECT 145.38 4.945 145.54 24.005 ; 
            RECT 149.14 4.945 149.3 24.005 ; 
            RECT 151.02 4.945 151.18 24.005 ; 
            RECT 135.98 5.385 136.14 24.49 ; 
            RECT 135.955 24.2 136.165 24.49 ; 
            RECT 139.74 5.385 139.9 24.98 ; 
            RECT 139.715 24.69 139.925 24.98 ; 
            RECT 143.5 5.385 143.66 24.98 ; 
            RECT 143.475 24.69 143.685 24.98 ; 
            RECT 147.26 5.385 147.42 24.49 ; 
            RECT 147.235 24.2 147.445 24.49 ; 
            RECT 135.98 25.16 136.14 26.105 ; 
            RECT 135.955 25.815 136.165 26.105 ; 
            RECT 139.74 25.16 139.9 26.595 ; 
            RECT 139.715 26.305 139.925 26.595 ; 
            RECT 143.5 25.16 143.66 26.595 ; 
            RECT 143.475 26.305 143.685 26.595 ; 
            RECT 147.26 25.16 147.42 26.105 ; 
            RECT 147.235 25.815 147.445 26.105 ; 
            RECT 132.22 4.945 134.26 5.23 ; 
            RECT 149.14 4.945 151.18 5.23 ; 
            RECT 132.22 26.995 151.18 27.255 ; 
            RECT 132.22 26.995 132.38 46.055 ; 
            RECT 134.1 26.995 134.26 46.055 ; 
            RECT 137.86 26.995 138.02 46.055 ; 
            RECT 141.62 26.995 141.78 46.055 ; 
            RECT 145.38 26.995 145.54 46.055 ; 
            RECT 149.14 26.995 149.3 46.055 ; 
            RECT 151.02 26.995 151.18 46.055 ; 
            RECT 135.98 27.435 136.14 47.03 ; 
            RECT 135.955 46.74 136.165 47.03 ; 
            RECT 139.74 27.435 139.9 46.54 ; 
            RECT 139.715 46.25 139.925 46.54 ; 
            RECT 143.5 27.435 143.66 46.54 ; 
            RECT 143.475 46.25 143.685 46.54 ; 
            RECT 147.26 27.435 147.42 47.03 ; 
            RECT 147.235 46.74 147.445 47.03 ; 
            RECT 135.98 47.21 136.14 48.645 ; 
            RECT 135.955 48.355 136.165 48.645 ; 
            RECT 139.74 47.21 139.9 48.155 ; 
            RECT 139.715 47.865 139.925 48.155 ; 
            RECT 143.5 47.21 143.66 48.155 ; 
            RECT 143.475 47.865 143.685 48.155 ; 
            RECT 147.26 47.21 147.42 48.645 ; 
            RECT 147.235 48.355 147.445 48.645 ; 
            RECT 132.22 26.995 134.26 27.28 ; 
            RECT 149.14 26.995 151.18 27.28 ; 
            RECT 131.56 4.945 131.85 27.255 ; 
            RECT 131.56 4.945 132.22 5.205 ; 
            RECT 131.56 26.995 132.22 27.255 ; 
            RECT 151.55 24.2 151.84 46.54 ; 
            RECT 152.02 24.69 152.31 47.03 ; 
            RECT 152.49 25.815 152.78 48.155 ; 
            RECT 152.96 26.305 153.25 48.645 ; 
            RECT 130.88 4.06 153.93 4.32 ; 
            RECT 130.88 49.065 153.93 49.325 ; 
            RECT 130.88 4.32 131.14 49.065 ; 
            RECT 153.67 4.32 153.93 49.065 ; 
            RECT 157.2 4.6 159.12 4.86 ; 
            RECT 157.2 5.48 159.12 5.74 ; 
            RECT 157.47 5.92 158.85 6.18 ; 
            RECT 157.2 4.6 157.36 5.3 ; 
            RECT 158.08 5.04 158.24 5.74 ; 
            RECT 158.96 4.6 159.12 5.3 ; 
            RECT 156.24 3.85 160.08 4.11 ; 
            RECT 156.24 6.83 160.08 7.09 ; 
            RECT 156.24 4.11 156.5 6.83 ; 
            RECT 159.82 4.11 160.08 6.83 ; 
            RECT 163.14 4.54 166.82 4.8 ; 
            RECT 163.14 11.54 166.82 11.8 ; 
            RECT 163.41 11.98 166.55 12.24 ; 
            RECT 163.14 4.54 163.3 11.36 ; 
            RECT 164.02 4.98 164.18 11.8 ; 
            RECT 164.9 4.54 165.06 11.36 ; 
            RECT 165.78 4.98 165.94 11.8 ; 
            RECT 166.66 4.54 166.82 11.36 ; 
            RECT 162.18 3.85 167.78 4.11 ; 
            RECT 162.18 12.89 167.78 13.15 ; 
            RECT 162.18 4.11 162.44 12.89 ; 
            RECT 167.52 4.11 167.78 12.89 ; 
            RECT 170.76 16.31 172.94 16.57 ; 
            RECT 171.94 4.75 174.12 5.01 ; 
            RECT 173.12 16.31 175.3 16.57 ; 
            RECT 170.76 4.75 171.76 5.01 ; 
            RECT 174.3 4.75 175.3 5.01 ; 
            RECT 169.88 3.85 176.18 4.11 ; 
            RECT 169.88 17.21 176.18 17.47 ; 
            RECT 169.88 4.11 170.14 17.21 ; 
            RECT 175.92 4.11 176.18 17.21 ; 
        LAYER TopMetal1 ;
            RECT 180.03 4.4 210.03 34.4 ; 
            RECT 210.03 18.58 212.46 20.22 ; 
        LAYER Metal5 ;
            RECT 178.23 3.8 210.63 35 ; 
            RECT 211.23 18.8 212.43 20 ; 
    END 
END amplifier 
END LIBRARY 

