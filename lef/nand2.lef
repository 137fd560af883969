VERSION 5.8 ; 
MACRO nand2
    CLASS BLOCK  ;
    FOREIGN nand2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.82 BY 8.29 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.93 4.16 2.33 4.42 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.49 4.16 4.89 4.42 ; 
        END 
    END B 
    PIN Y 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.75 4.16 4.07 4.42 ; 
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
                RECT 0.26 7.77 6.56 8.03 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 1.235 0.835 1.495 3.935 ; 
            RECT 2 2.155 2.26 4.435 ; 
            RECT 2.765 1.715 3.025 4.435 ; 
            RECT 4.56 2.155 4.82 4.435 ; 
            RECT 5.325 1.715 5.585 3.935 ; 
            RECT 2 4.145 2.26 7.135 ; 
            RECT 2.765 4.145 3.025 6.695 ; 
            RECT 4.56 4.145 4.82 7.135 ; 
            RECT 3.795 4.145 4.055 6.695 ; 
        LAYER Metal1 ;
            RECT 3.78 0.21 4.04 1.11 ; 
            RECT 1.22 4.9 1.48 5.8 ; 
            RECT 3.78 4.9 4.04 5.8 ; 
            RECT 1.22 3.66 5.6 3.92 ; 
            RECT 0.26 3.08 6.56 3.34 ; 
            RECT 0.26 0.31 0.52 3.08 ; 
            RECT 6.3 0.31 6.56 3.08 ; 
            RECT 0.26 4.74 6.56 5 ; 
            RECT 0.26 5 0.52 7.77 ; 
            RECT 6.3 5 6.56 7.77 ; 
            RECT 1.22 0.85 3.04 1.11 ; 
            RECT 1.22 1.73 3.04 1.99 ; 
            RECT 1.49 2.17 2.77 2.43 ; 
            RECT 1.22 0.85 1.38 1.55 ; 
            RECT 2.05 1.29 2.21 1.99 ; 
            RECT 2.88 0.85 3.04 1.55 ; 
            RECT 3.78 0.85 5.6 1.11 ; 
            RECT 3.78 1.73 5.6 1.99 ; 
            RECT 4.05 2.17 5.33 2.43 ; 
            RECT 3.78 0.85 3.94 1.55 ; 
            RECT 4.61 1.29 4.77 1.99 ; 
            RECT 5.44 0.85 5.6 1.55 ; 
            RECT 1.22 5.54 3.04 5.8 ; 
            RECT 1.22 6.42 3.04 6.68 ; 
            RECT 1.49 6.86 2.77 7.12 ; 
            RECT 1.22 5.54 1.38 6.24 ; 
            RECT 2.05 5.98 2.21 6.68 ; 
            RECT 2.88 5.54 3.04 6.24 ; 
            RECT 3.78 5.54 5.6 5.8 ; 
            RECT 3.78 6.42 5.6 6.68 ; 
            RECT 4.05 6.86 5.33 7.12 ; 
            RECT 3.78 5.54 3.94 6.24 ; 
            RECT 4.61 5.98 4.77 6.68 ; 
            RECT 5.44 5.54 5.6 6.24 ; 
    END 
END nand2 
END LIBRARY 

