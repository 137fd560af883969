VERSION 5.8 ; 
MACRO cap_array_u3_29x18_cs2_d8
    CLASS BLOCK  ;
    FOREIGN cap_array_u3_29x18_cs2_d8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 90.54 BY 121.68 ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 59.39 0.5 59.79 ; 
        END 
    END VSS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 60.69 0.5 60.99 ; 
        END 
    END B 
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 58.235 0.5 58.635 ; 
        END 
    END A 
    PIN OUT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 72.84 0.5 73.24 ; 
        END 
    END OUT 
    PIN SUM 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 48.44 0.5 48.84 ; 
        END 
    END SUM 
    OBS 
        LAYER Metal5 ;
            RECT 1.4 1.14 89.4 5.34 ; 
            RECT 1.4 116.34 89.4 120.54 ; 
            RECT 1.4 5.34 5.6 116.34 ; 
            RECT 85.2 5.34 89.4 116.34 ; 
            RECT 0.58 60.53 1.4 61.15 ; 
            RECT 89.4 60.53 90.22 61.15 ; 
            RECT 46.89 0.32 47.51 1.14 ; 
            RECT 46.89 120.54 47.51 121.36 ; 
            RECT 41.5 58.74 49.3 62.94 ; 
            RECT 45.2 58.29 45.6 58.74 ; 
            RECT 39.38 60.53 40 61.15 ; 
            RECT 23.7 58.74 38.7 62.94 ; 
            RECT 22.88 59.445 23.7 61.15 ; 
            RECT 52.1 58.74 67.1 62.94 ; 
            RECT 67.1 59.445 67.92 61.15 ; 
            RECT 7.2 6.94 83.6 57.99 ; 
            RECT 7.2 57.99 44.9 58.14 ; 
            RECT 45.9 57.99 83.6 58.14 ; 
            RECT 7.2 63.54 83.6 114.74 ; 
            RECT 7.2 58.14 23.1 59.145 ; 
            RECT 7.2 61.45 23.1 63.54 ; 
            RECT 7.2 59.145 22.58 61.45 ; 
            RECT 67.7 58.14 83.6 59.145 ; 
            RECT 67.7 61.45 83.6 63.54 ; 
            RECT 68.22 59.145 83.6 61.45 ; 
            RECT 6.75 72.84 7.2 73.24 ; 
            RECT 6.28 48.33 6.9 48.95 ; 
            RECT 5.6 59.39 6.05 59.79 ; 
            RECT 84.75 59.39 85.2 59.79 ; 
            RECT 5.6 61.94 6.05 62.34 ; 
            RECT 84.75 61.94 85.2 62.34 ; 
            RECT 5.6 56.94 6.05 57.34 ; 
            RECT 84.75 56.94 85.2 57.34 ; 
        LAYER TopMetal1 ;
            RECT 2.68 2.42 88.12 4.06 ; 
            RECT 2.68 117.62 88.12 119.26 ; 
            RECT 2.68 4.06 4.32 117.62 ; 
            RECT 86.48 4.06 88.12 117.62 ; 
            RECT 0.26 60.02 3.5 61.66 ; 
            RECT 87.3 60.02 90.54 61.66 ; 
            RECT 46.38 0 48.02 3.24 ; 
            RECT 46.38 118.44 48.02 121.68 ; 
            RECT 39.06 60.02 48.02 61.66 ; 
            RECT 22.56 60.02 37.42 61.66 ; 
            RECT 53.38 60.02 68.24 61.66 ; 
            RECT 8.48 7.54 10.12 114.14 ; 
            RECT 12.08 7.54 13.72 114.14 ; 
            RECT 15.68 7.54 17.32 114.14 ; 
            RECT 19.28 7.54 20.92 114.14 ; 
            RECT 24.98 7.54 26.62 57.34 ; 
            RECT 24.98 64.34 26.62 114.14 ; 
            RECT 28.58 7.54 30.22 57.34 ; 
            RECT 28.58 64.34 30.22 114.14 ; 
            RECT 32.18 7.54 33.82 57.34 ; 
            RECT 32.18 64.34 33.82 114.14 ; 
            RECT 35.78 7.54 37.42 57.34 ; 
            RECT 35.78 64.34 37.42 114.14 ; 
            RECT 42.78 7.54 44.42 57.34 ; 
            RECT 42.78 64.34 44.42 114.14 ; 
            RECT 46.38 7.54 48.02 57.34 ; 
            RECT 46.38 64.34 48.02 114.14 ; 
            RECT 53.38 7.54 55.02 57.34 ; 
            RECT 53.38 64.34 55.02 114.14 ; 
            RECT 56.98 7.54 58.62 57.34 ; 
            RECT 56.98 64.34 58.62 114.14 ; 
            RECT 60.58 7.54 62.22 57.34 ; 
            RECT 60.58 64.34 62.22 114.14 ; 
            RECT 64.18 7.54 65.82 57.34 ; 
            RECT 64.18 64.34 65.82 114.14 ; 
            RECT 69.88 7.54 71.52 114.14 ; 
            RECT 73.48 7.54 75.12 114.14 ; 
            RECT 77.08 7.54 78.72 114.14 ; 
            RECT 80.68 7.54 82.32 114.14 ; 
            RECT 8.48 8.22 82.32 9.86 ; 
            RECT 8.48 111.82 82.32 113.46 ; 
            RECT 5.96 47.82 10.12 49.46 ; 
        LAYER Metal4 ;
            RECT 0 59.39 85.04 59.79 ; 
            RECT 5.76 61.94 85.04 62.34 ; 
            RECT 5.76 56.94 85.04 57.34 ; 
            RECT 0 60.69 39.835 60.99 ; 
            RECT 0 58.235 45.545 58.635 ; 
            RECT 0 72.84 7.04 73.24 ; 
            RECT 0 48.44 6.735 48.84 ; 
        LAYER Metal1 ;
            RECT 6.15 59.34 6.65 59.84 ; 
            RECT 84.15 59.34 84.65 59.84 ; 
        LAYER Metal2 ;
            RECT 6.15 59.34 6.65 59.84 ; 
            RECT 84.15 59.34 84.65 59.84 ; 
        LAYER Metal3 ;
            RECT 6.15 59.34 6.65 59.84 ; 
            RECT 84.15 59.34 84.65 59.84 ; 
            RECT 2 57.835 45.895 60.19 ; 
    END 
END cap_array_u3_29x18_cs2_d8 
END LIBRARY 

