VERSION 5.8 ; 
MACRO nor2
    CLASS BLOCK  ;
    FOREIGN nor2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.82 BY 8.78 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.93 4.01 2.33 4.27 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.49 3.51 4.89 3.77 ; 
        END 
    END B 
    PIN Y 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.75 4.01 5.6 4.27 ; 
        END 
    END Y 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.05 6.56 0.31 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 8.26 6.56 8.52 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 2 2.005 2.26 4.285 ; 
            RECT 2.765 1.565 3.025 4.285 ; 
            RECT 4.56 2.005 4.82 3.785 ; 
            RECT 5.325 1.565 5.585 4.285 ; 
            RECT 2 3.995 2.26 7.625 ; 
            RECT 1.235 3.495 1.495 7.185 ; 
            RECT 3.795 3.495 4.055 5.625 ; 
            RECT 4.56 3.495 4.82 7.625 ; 
            RECT 5.325 3.995 5.585 7.185 ; 
        LAYER Metal1 ;
            RECT 1.22 0.21 1.48 0.96 ; 
            RECT 3.78 0.21 4.04 0.96 ; 
            RECT 1.22 4.75 1.48 5.61 ; 
            RECT 1.22 3.51 4.07 3.77 ; 
            RECT 0.26 2.93 6.56 3.19 ; 
            RECT 0.26 0.31 0.52 2.93 ; 
            RECT 6.3 0.31 6.56 2.93 ; 
            RECT 0.26 4.59 6.56 4.85 ; 
            RECT 0.26 4.85 0.52 8.26 ; 
            RECT 6.3 4.85 6.56 8.26 ; 
            RECT 1.22 0.7 3.04 0.96 ; 
            RECT 1.22 1.58 3.04 1.84 ; 
            RECT 1.49 2.02 2.77 2.28 ; 
            RECT 1.22 0.7 1.38 1.4 ; 
            RECT 2.05 1.14 2.21 1.84 ; 
            RECT 2.88 0.7 3.04 1.4 ; 
            RECT 3.78 0.7 5.6 0.96 ; 
            RECT 3.78 1.58 5.6 1.84 ; 
            RECT 4.05 2.02 5.33 2.28 ; 
            RECT 3.78 0.7 3.94 1.4 ; 
            RECT 4.61 1.14 4.77 1.84 ; 
            RECT 5.44 0.7 5.6 1.4 ; 
            RECT 1.22 5.35 3.04 5.61 ; 
            RECT 1.22 6.91 3.04 7.17 ; 
            RECT 1.49 7.35 2.77 7.61 ; 
            RECT 1.22 5.35 1.38 6.73 ; 
            RECT 2.05 5.79 2.21 7.17 ; 
            RECT 2.88 5.35 3.04 6.73 ; 
            RECT 3.78 5.35 5.6 5.61 ; 
            RECT 3.78 6.91 5.6 7.17 ; 
            RECT 4.05 7.35 5.33 7.61 ; 
            RECT 3.78 5.35 3.94 6.73 ; 
            RECT 4.61 5.79 4.77 7.17 ; 
            RECT 5.44 5.35 5.6 6.73 ; 
    END 
END nor2 
END LIBRARY 

