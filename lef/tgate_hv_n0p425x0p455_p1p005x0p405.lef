VERSION 5.8 ; 
MACRO tgate_hv_n0p425x0p455_p1p005x0p405
    CLASS BLOCK  ;
    FOREIGN tgate_hv_n0p425x0p455_p1p005x0p405 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.8 BY 4.95 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.715 0.95 3.065 1.25 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.715 1.83 3.665 2.13 ; 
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
                RECT 4.96 4.35 5.25 4.95 ; 
        END 
    END ENB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.675 0.26 6.54 0.52 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.26 2.965 0.52 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal2 ;
            RECT 2.765 0.9 3.065 1.25 ; 
            RECT 2.765 0.9 4.925 1.2 ; 
            RECT 3.365 1.83 3.665 2.76 ; 
            RECT 3.365 2.46 4.925 2.76 ; 
            RECT 1.36 2.345 1.65 4.95 ; 
            RECT 4.96 2.975 5.25 4.95 ; 
        LAYER Metal1 ;
            RECT 1.28 2.29 1.735 2.59 ; 
            RECT 4.905 2.92 5.31 3.22 ; 
            RECT 1.01 0.97 2.005 1.23 ; 
            RECT 1.01 1.85 2.005 2.11 ; 
            RECT 1.28 2.29 1.735 2.55 ; 
            RECT 1.01 0.97 1.17 1.67 ; 
            RECT 1.845 1.41 2.005 2.11 ; 
            RECT 0.05 3.2 2.965 3.46 ; 
            RECT 0.05 0.52 0.31 3.2 ; 
            RECT 2.705 0.52 2.965 3.2 ; 
            RECT 4.635 0.92 5.58 1.18 ; 
            RECT 4.635 2.48 5.58 2.74 ; 
            RECT 4.905 2.92 5.31 3.18 ; 
            RECT 4.635 0.92 4.795 2.3 ; 
            RECT 5.42 1.36 5.58 2.74 ; 
            RECT 3.675 3.83 6.54 4.09 ; 
            RECT 3.675 0.52 3.935 3.83 ; 
            RECT 6.28 0.52 6.54 3.83 ; 
    END 
END tgate_hv_n0p425x0p455_p1p005x0p405 
END LIBRARY 

