VERSION 5.8 ; 
MACRO inv_x1
    CLASS BLOCK  ;
    FOREIGN inv_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.26 BY 7.64 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.93 3.51 2.33 3.77 ; 
        END 
    END A 
    PIN Y 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.695 3.51 3.095 3.77 ; 
        END 
    END Y 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.05 4 0.31 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 7.12 4 7.38 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 2 2.005 2.26 3.785 ; 
            RECT 2.765 1.565 3.025 3.785 ; 
            RECT 2 3.495 2.26 6.485 ; 
            RECT 2.765 3.495 3.025 6.045 ; 
        LAYER Metal1 ;
            RECT 1.22 0.21 1.48 0.96 ; 
            RECT 1.22 4.25 1.48 5.15 ; 
            RECT 0.26 2.93 4 3.19 ; 
            RECT 0.26 0.31 0.52 2.93 ; 
            RECT 3.74 0.31 4 2.93 ; 
            RECT 0.26 4.09 4 4.35 ; 
            RECT 0.26 4.35 0.52 7.12 ; 
            RECT 3.74 4.35 4 7.12 ; 
            RECT 1.22 0.7 3.04 0.96 ; 
            RECT 1.22 1.58 3.04 1.84 ; 
            RECT 1.49 2.02 2.77 2.28 ; 
            RECT 1.22 0.7 1.38 1.4 ; 
            RECT 2.05 1.14 2.21 1.84 ; 
            RECT 2.88 0.7 3.04 1.4 ; 
            RECT 1.22 4.89 3.04 5.15 ; 
            RECT 1.22 5.77 3.04 6.03 ; 
            RECT 1.49 6.21 2.77 6.47 ; 
            RECT 1.22 4.89 1.38 5.59 ; 
            RECT 2.05 5.33 2.21 6.03 ; 
            RECT 2.88 4.89 3.04 5.59 ; 
    END 
END inv_x1 
END LIBRARY 

