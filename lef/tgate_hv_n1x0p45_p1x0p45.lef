VERSION 5.8 ; 
MACRO tgate_hv_n1x0p45_p1x0p45
    CLASS BLOCK  ;
    FOREIGN tgate_hv_n1x0p45_p1x0p45 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.84 BY 4.95 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 0.9 3.06 1.2 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 2.46 3.66 2.76 ; 
        END 
    END B 
    PIN EN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.36 4.35 1.65 4.95 ; 
        END 
    END EN 
    PIN ENB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 4.98 4.35 5.27 4.95 ; 
        END 
    END ENB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.67 0.26 6.58 0.52 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.26 2.96 0.52 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal2 ;
            RECT 2.76 0.9 4.92 1.2 ; 
            RECT 3.36 2.46 4.92 2.76 ; 
            RECT 1.36 2.975 1.65 4.95 ; 
            RECT 4.98 2.975 5.27 4.95 ; 
        LAYER Metal1 ;
            RECT 1.28 2.92 1.73 3.22 ; 
            RECT 4.9 2.92 5.35 3.22 ; 
            RECT 1.01 0.92 2 1.18 ; 
            RECT 1.01 2.48 2 2.74 ; 
            RECT 1.28 2.92 1.73 3.18 ; 
            RECT 1.01 0.92 1.17 2.3 ; 
            RECT 1.84 1.36 2 2.74 ; 
            RECT 0.05 3.83 2.96 4.09 ; 
            RECT 0.05 0.52 0.31 3.83 ; 
            RECT 2.7 0.52 2.96 3.83 ; 
            RECT 4.63 0.92 5.62 1.18 ; 
            RECT 4.63 2.48 5.62 2.74 ; 
            RECT 4.9 2.92 5.35 3.18 ; 
            RECT 4.63 0.92 4.79 2.3 ; 
            RECT 5.46 1.36 5.62 2.74 ; 
            RECT 3.67 3.83 6.58 4.09 ; 
            RECT 3.67 0.52 3.93 3.83 ; 
            RECT 6.32 0.52 6.58 3.83 ; 
    END 
END tgate_hv_n1x0p45_p1x0p45 
END LIBRARY 

