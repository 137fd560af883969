VERSION 5.8 ; 
MACRO tgate_hv_n0p3x0p45_p0p3x0p45
    CLASS BLOCK  ;
    FOREIGN tgate_hv_n0p3x0p45_p0p3x0p45 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.84 BY 4.26 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 0.89 3.06 1.19 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.71 1.77 3.66 2.07 ; 
        END 
    END B 
    PIN EN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.36 3.66 1.65 4.26 ; 
        END 
    END EN 
    PIN ENB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 4.98 3.66 5.27 4.26 ; 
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
            RECT 2.76 0.89 4.92 1.19 ; 
            RECT 3.36 1.77 4.92 2.07 ; 
            RECT 1.36 2.285 1.65 4.26 ; 
            RECT 4.98 2.285 5.27 4.26 ; 
        LAYER Metal1 ;
            RECT 1.28 2.23 1.73 2.53 ; 
            RECT 4.9 2.23 5.35 2.53 ; 
            RECT 1.01 0.91 2 1.17 ; 
            RECT 1.01 1.79 2 2.05 ; 
            RECT 1.28 2.23 1.73 2.49 ; 
            RECT 1.01 0.91 1.17 1.61 ; 
            RECT 1.84 1.35 2 2.05 ; 
            RECT 0.05 3.14 2.96 3.4 ; 
            RECT 0.05 0.52 0.31 3.14 ; 
            RECT 2.7 0.52 2.96 3.14 ; 
            RECT 4.63 0.91 5.62 1.17 ; 
            RECT 4.63 1.79 5.62 2.05 ; 
            RECT 4.9 2.23 5.35 2.49 ; 
            RECT 4.63 0.91 4.79 1.61 ; 
            RECT 5.46 1.35 5.62 2.05 ; 
            RECT 3.67 3.14 6.58 3.4 ; 
            RECT 3.67 0.52 3.93 3.14 ; 
            RECT 6.32 0.52 6.58 3.14 ; 
    END 
END tgate_hv_n0p3x0p45_p0p3x0p45 
END LIBRARY 

