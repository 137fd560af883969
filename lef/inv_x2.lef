VERSION 5.8 ; 
MACRO inv_x2
    CLASS BLOCK  ;
    FOREIGN inv_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.26 BY 8.43 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.93 3.66 2.33 3.92 ; 
        END 
    END A 
    PIN Y 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.695 3.66 3.095 3.92 ; 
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
                RECT 0.26 7.91 4 8.17 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal2 ;
            RECT 2 2.155 2.26 3.935 ; 
            RECT 2.765 1.715 3.025 3.935 ; 
            RECT 2 3.645 2.26 7.275 ; 
            RECT 2.765 3.645 3.025 6.835 ; 
        LAYER Metal1 ;
            RECT 1.22 0.21 1.48 1.11 ; 
            RECT 1.22 4.4 1.48 5.26 ; 
            RECT 0.26 3.08 4 3.34 ; 
            RECT 0.26 0.31 0.52 3.08 ; 
            RECT 3.74 0.31 4 3.08 ; 
            RECT 0.26 4.24 4 4.5 ; 
            RECT 0.26 4.5 0.52 7.91 ; 
            RECT 3.74 4.5 4 7.91 ; 
            RECT 1.22 0.85 3.04 1.11 ; 
            RECT 1.22 1.73 3.04 1.99 ; 
            RECT 1.49 2.17 2.77 2.43 ; 
            RECT 1.22 0.85 1.38 1.55 ; 
            RECT 2.05 1.29 2.21 1.99 ; 
            RECT 2.88 0.85 3.04 1.55 ; 
            RECT 1.22 5 3.04 5.26 ; 
            RECT 1.22 6.56 3.04 6.82 ; 
            RECT 1.49 7 2.77 7.26 ; 
            RECT 1.22 5 1.38 6.38 ; 
            RECT 2.05 5.44 2.21 6.82 ; 
            RECT 2.88 5 3.04 6.38 ; 
    END 
END inv_x2 
END LIBRARY 

