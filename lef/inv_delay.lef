VERSION 5.8 ; 
MACRO inv_delay
    CLASS BLOCK  ;
    FOREIGN inv_delay 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.96 BY 7.49 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.28 3.51 3.68 3.77 ; 
        END 
    END A 
    PIN Y 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.395 3.51 5.795 3.77 ; 
        END 
    END Y 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.05 6.7 0.31 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 6.97 6.7 7.23 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 3.35 2.005 3.61 3.785 ; 
            RECT 5.465 1.565 5.725 3.785 ; 
            RECT 3.35 3.495 3.61 6.335 ; 
            RECT 5.465 3.495 5.725 5.895 ; 
        LAYER Metal1 ;
            RECT 1.22 0.21 1.48 0.96 ; 
            RECT 1.22 4.25 1.48 5 ; 
            RECT 0.26 2.93 6.7 3.19 ; 
            RECT 0.26 0.31 0.52 2.93 ; 
            RECT 6.44 0.31 6.7 2.93 ; 
            RECT 0.26 4.09 6.7 4.35 ; 
            RECT 0.26 4.35 0.52 6.97 ; 
            RECT 6.44 4.35 6.7 6.97 ; 
            RECT 1.22 0.7 5.74 0.96 ; 
            RECT 1.22 1.58 5.74 1.84 ; 
            RECT 1.49 2.02 5.47 2.28 ; 
            RECT 1.22 0.7 1.38 1.4 ; 
            RECT 3.4 1.14 3.56 1.84 ; 
            RECT 5.58 0.7 5.74 1.4 ; 
            RECT 1.22 4.74 5.74 5 ; 
            RECT 1.22 5.62 5.74 5.88 ; 
            RECT 1.49 6.06 5.47 6.32 ; 
            RECT 1.22 4.74 1.38 5.44 ; 
            RECT 3.4 5.18 3.56 5.88 ; 
            RECT 5.58 4.74 5.74 5.44 ; 
    END 
END inv_delay 
END LIBRARY 

