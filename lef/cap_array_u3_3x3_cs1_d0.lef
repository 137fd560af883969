VERSION 5.8 ; 
MACRO cap_array_u3_3x3_cs1_d0
    CLASS BLOCK  ;
    FOREIGN cap_array_u3_3x3_cs1_d0 0 0 ;
    ORIGIN 0 0 ;
    SIZE 32.34 BY 28.08 ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 12.59 0.5 12.99 ; 
        END 
    END VSS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 13.89 0.5 14.19 ; 
        END 
    END B 
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 11.435 0.5 11.835 ; 
        END 
    END A 
    PIN OUT 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal4 ;
                RECT 0 18.84 0.5 19.24 ; 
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
            RECT 1.4 1.14 31.2 5.34 ; 
            RECT 1.4 22.74 31.2 26.94 ; 
            RECT 1.4 5.34 5.6 22.74 ; 
            RECT 27 5.34 31.2 22.74 ; 
            RECT 0.58 13.73 1.4 14.35 ; 
            RECT 31.2 13.73 32.02 14.35 ; 
            RECT 15.99 0.32 16.61 1.14 ; 
            RECT 15.99 26.94 16.61 27.76 ; 
            RECT 14.2 11.94 18.4 16.14 ; 
            RECT 16.1 11.49 16.5 11.94 ; 
            RECT 12.08 13.73 12.7 14.35 ; 
            RECT 7.2 6.94 25.4 11.19 ; 
            RECT 7.2 11.19 15.8 11.34 ; 
            RECT 16.8 11.19 25.4 11.34 ; 
            RECT 7.2 16.74 25.4 21.14 ; 
            RECT 7.2 11.34 13.6 13.43 ; 
            RECT 7.2 14.65 13.6 16.74 ; 
            RECT 7.2 13.43 11.78 14.65 ; 
            RECT 13 13.43 13.6 14.65 ; 
            RECT 19 11.34 25.4 16.74 ; 
            RECT 6.75 18.84 7.2 19.24 ; 
            RECT 6.28 8.73 6.9 9.35 ; 
            RECT 5.6 12.59 6.05 12.99 ; 
            RECT 26.55 12.59 27 12.99 ; 
            RECT 5.6 15.14 6.05 15.54 ; 
            RECT 26.55 15.14 27 15.54 ; 
            RECT 5.6 10.14 6.05 10.54 ; 
            RECT 26.55 10.14 27 10.54 ; 
        LAYER TopMetal1 ;
            RECT 2.68 2.42 29.92 4.06 ; 
            RECT 2.68 24.02 29.92 25.66 ; 
            RECT 2.68 4.06 4.32 24.02 ; 
            RECT 28.28 4.06 29.92 24.02 ; 
            RECT 0.26 13.22 3.5 14.86 ; 
            RECT 29.1 13.22 32.34 14.86 ; 
            RECT 15.48 0 17.12 3.24 ; 
            RECT 15.48 24.84 17.12 28.08 ; 
            RECT 11.76 13.22 17.12 14.86 ; 
            RECT 8.48 7.54 10.12 20.54 ; 
            RECT 15.48 7.54 17.12 10.54 ; 
            RECT 15.48 17.54 17.12 20.54 ; 
            RECT 22.48 7.54 24.12 20.54 ; 
            RECT 8.48 8.22 24.12 9.86 ; 
            RECT 8.48 18.22 24.12 19.86 ; 
            RECT 5.96 8.22 10.12 9.86 ; 
        LAYER Metal4 ;
            RECT 0 12.59 26.84 12.99 ; 
            RECT 5.76 15.14 26.84 15.54 ; 
            RECT 5.76 10.14 26.84 10.54 ; 
            RECT 0 13.89 12.535 14.19 ; 
            RECT 0 11.435 16.445 11.835 ; 
            RECT 0 18.84 7.04 19.24 ; 
            RECT 0 8.84 6.735 9.24 ; 
        LAYER Metal1 ;
            RECT 6.15 12.54 6.65 13.04 ; 
            RECT 25.95 12.54 26.45 13.04 ; 
        LAYER Metal2 ;
            RECT 6.15 12.54 6.65 13.04 ; 
            RECT 25.95 12.54 26.45 13.04 ; 
        LAYER Metal3 ;
            RECT 6.15 12.54 6.65 13.04 ; 
            RECT 25.95 12.54 26.45 13.04 ; 
            RECT 2 11.035 16.795 13.39 ; 
    END 
END cap_array_u3_3x3_cs1_d0 
END LIBRARY 

