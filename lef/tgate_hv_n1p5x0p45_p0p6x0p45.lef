VERSION 5.8 ; 
MACRO tgate_hv_n1p5x0p45_p0p6x0p45
    CLASS BLOCK  ;
    FOREIGN tgate_hv_n1p5x0p45_p0p6x0p45 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.84 BY 5.16 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 0.98 3.06 1.28 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 2.88 3.66 3.18 ; 
        END 
    END B 
    PIN EN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.36 4.56 1.65 5.16 ; 
        END 
    END EN 
    PIN ENB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 4.98 4.56 5.27 5.16 ; 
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
            RECT 2.76 0.98 3.06 1.34 ; 
            RECT 2.76 1.04 4.92 1.34 ; 
            RECT 3.36 1.92 3.66 3.18 ; 
            RECT 3.36 1.92 4.92 2.22 ; 
            RECT 1.36 3.395 1.65 5.16 ; 
            RECT 4.98 2.435 5.27 5.16 ; 
        LAYER Metal1 ;
            RECT 1.28 3.34 1.73 3.64 ; 
            RECT 4.9 2.38 5.35 2.68 ; 
            RECT 1.01 1 2 1.26 ; 
            RECT 1.01 2.9 2 3.16 ; 
            RECT 1.28 3.34 1.73 3.6 ; 
            RECT 1.01 1 1.17 2.72 ; 
            RECT 1.84 1.44 2 3.16 ; 
            RECT 0.05 4.25 2.96 4.51 ; 
            RECT 0.05 0.52 0.31 4.25 ; 
            RECT 2.7 0.52 2.96 4.25 ; 
            RECT 4.63 1.06 5.62 1.32 ; 
            RECT 4.63 1.94 5.62 2.2 ; 
            RECT 4.9 2.38 5.35 2.64 ; 
            RECT 4.63 1.06 4.79 1.76 ; 
            RECT 5.46 1.5 5.62 2.2 ; 
            RECT 3.67 3.29 6.58 3.55 ; 
            RECT 3.67 0.52 3.93 3.29 ; 
            RECT 6.32 0.52 6.58 3.29 ; 
    END 
END tgate_hv_n1p5x0p45_p0p6x0p45 
END LIBRARY 

