VERSION 5.8 ; 
MACRO cap_array_u3_7x8_cs2_d2
    CLASS BLOCK  ;
    FOREIGN cap_array_u3_7x8_cs2_d2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 54.54 BY 42.48 ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 19.79 0.5 20.19 ; 
        END 
    END VSS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 21.09 0.5 21.39 ; 
        END 
    END B 
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 18.635 0.5 19.035 ; 
        END 
    END A 
    PIN OUT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 33.24 0.5 33.64 ; 
        END 
    END OUT 
    PIN SUM 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 8.84 0.5 9.24 ; 
        END 
    END SUM 
    OBS 
        LAYER Metal5 ;
            RECT 1.4 1.14 53.4 5.34 ; 
            RECT 1.4 37.14 53.4 41.34 ; 
            RECT 1.4 5.34 5.6 37.14 ; 
            RECT 49.2 5.34 53.4 37.14 ; 
            RECT 0.58 20.93 1.4 21.55 ; 
            RECT 53.4 20.93 54.22 21.55 ; 
            RECT 28.89 0.32 29.51 1.14 ; 
            RECT 28.89 41.34 29.51 42.16 ; 
            RECT 23.5 19.14 31.3 23.34 ; 
            RECT 27.2 18.69 27.6 19.14 ; 
            RECT 21.38 20.93 22 21.55 ; 
            RECT 16.5 19.14 20.7 23.34 ; 
            RECT 15.68 19.845 16.5 21.55 ; 
            RECT 34.1 19.14 38.3 23.34 ; 
            RECT 38.3 19.845 39.12 21.55 ; 
            RECT 7.2 6.94 47.6 18.39 ; 
            RECT 7.2 18.39 26.9 18.54 ; 
            RECT 27.9 18.39 47.6 18.54 ; 
            RECT 7.2 23.94 47.6 35.54 ; 
            RECT 7.2 18.54 15.9 19.545 ; 
            RECT 7.2 21.85 15.9 23.94 ; 
            RECT 7.2 19.545 15.38 21.85 ; 
            RECT 38.9 18.54 47.6 19.545 ; 
            RECT 38.9 21.85 47.6 23.94 ; 
            RECT 39.42 19.545 47.6 21.85 ; 
            RECT 6.75 33.24 7.2 33.64 ; 
            RECT 6.28 8.73 6.9 9.35 ; 
            RECT 5.6 19.79 6.05 20.19 ; 
            RECT 48.75 19.79 49.2 20.19 ; 
            RECT 5.6 22.34 6.05 22.74 ; 
            RECT 48.75 22.34 49.2 22.74 ; 
            RECT 5.6 17.34 6.05 17.74 ; 
            RECT 48.75 17.34 49.2 17.74 ; 
        LAYER TopMetal1 ;
            RECT 2.68 2.42 52.12 4.06 ; 
            RECT 2.68 38.42 52.12 40.06 ; 
            RECT 2.68 4.06 4.32 38.42 ; 
            RECT 50.48 4.06 52.12 38.42 ; 
            RECT 0.26 20.42 3.5 22.06 ; 
            RECT 51.3 20.42 54.54 22.06 ; 
            RECT 28.38 0 30.02 3.24 ; 
            RECT 28.38 39.24 30.02 42.48 ; 
            RECT 21.06 20.42 30.02 22.06 ; 
            RECT 15.36 20.42 19.42 22.06 ; 
            RECT 35.38 20.42 39.44 22.06 ; 
            RECT 8.48 7.54 10.12 34.94 ; 
            RECT 12.08 7.54 13.72 34.94 ; 
            RECT 17.78 7.54 19.42 17.74 ; 
            RECT 17.78 24.74 19.42 34.94 ; 
            RECT 24.78 7.54 26.42 17.74 ; 
            RECT 24.78 24.74 26.42 34.94 ; 
            RECT 28.38 7.54 30.02 17.74 ; 
            RECT 28.38 24.74 30.02 34.94 ; 
            RECT 35.38 7.54 37.02 17.74 ; 
            RECT 35.38 24.74 37.02 34.94 ; 
            RECT 41.08 7.54 42.72 34.94 ; 
            RECT 44.68 7.54 46.32 34.94 ; 
            RECT 8.48 8.22 46.32 9.86 ; 
            RECT 8.48 32.62 46.32 34.26 ; 
            RECT 5.96 8.22 10.12 9.86 ; 
        LAYER Metal4 ;
            RECT 0 19.79 49.04 20.19 ; 
            RECT 5.76 22.34 49.04 22.74 ; 
            RECT 5.76 17.34 49.04 17.74 ; 
            RECT 0 21.09 21.835 21.39 ; 
            RECT 0 18.635 27.545 19.035 ; 
            RECT 0 33.24 7.04 33.64 ; 
            RECT 0 8.84 6.735 9.24 ; 
        LAYER Metal1 ;
            RECT 6.15 19.74 6.65 20.24 ; 
            RECT 48.15 19.74 48.65 20.24 ; 
        LAYER Metal2 ;
            RECT 6.15 19.74 6.65 20.24 ; 
            RECT 48.15 19.74 48.65 20.24 ; 
        LAYER Metal3 ;
            RECT 6.15 19.74 6.65 20.24 ; 
            RECT 48.15 19.74 48.65 20.24 ; 
            RECT 2 18.235 27.895 20.59 ; 
    END 
END cap_array_u3_7x8_cs2_d2 
END LIBRARY 

