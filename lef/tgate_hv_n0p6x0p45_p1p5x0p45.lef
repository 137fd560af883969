VERSION 5.8 ; 
MACRO tgate_hv_n0p6x0p45_p1p5x0p45
    CLASS BLOCK  ;
    FOREIGN tgate_hv_n0p6x0p45_p1p5x0p45 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.84 BY 5.37 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 1.04 3.06 1.34 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 1.92 3.66 2.22 ; 
        END 
    END B 
    PIN EN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.36 4.77 1.65 5.37 ; 
        END 
    END EN 
    PIN ENB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 4.98 4.77 5.27 5.37 ; 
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
            RECT 2.76 0.98 4.92 1.28 ; 
            RECT 3.36 1.92 3.66 3.18 ; 
            RECT 3.36 2.88 4.92 3.18 ; 
            RECT 1.36 2.435 1.65 5.37 ; 
            RECT 4.98 3.395 5.27 5.37 ; 
        LAYER Metal1 ;
            RECT 1.28 2.38 1.73 2.68 ; 
            RECT 4.9 3.34 5.35 3.64 ; 
            RECT 1.01 1.06 2 1.32 ; 
            RECT 1.01 1.94 2 2.2 ; 
            RECT 1.28 2.38 1.73 2.64 ; 
            RECT 1.01 1.06 1.17 1.76 ; 
            RECT 1.84 1.5 2 2.2 ; 
            RECT 0.05 3.29 2.96 3.55 ; 
            RECT 0.05 0.52 0.31 3.29 ; 
            RECT 2.7 0.52 2.96 3.29 ; 
            RECT 4.63 1 5.62 1.26 ; 
            RECT 4.63 2.9 5.62 3.16 ; 
            RECT 4.9 3.34 5.35 3.6 ; 
            RECT 4.63 1 4.79 2.72 ; 
            RECT 5.46 1.44 5.62 3.16 ; 
            RECT 3.67 4.25 6.58 4.51 ; 
            RECT 3.67 0.52 3.93 4.25 ; 
            RECT 6.32 0.52 6.58 4.25 ; 
    END 
END tgate_hv_n0p6x0p45_p1p5x0p45 
END LIBRARY 

