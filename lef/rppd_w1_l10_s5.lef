VERSION 5.8 ; 
MACRO rppd_w1_l10_s5
    CLASS BLOCK  ;
    FOREIGN rppd_w1_l10_s5 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.58 BY 12.72 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.93 0.95 1.93 1.21 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.65 11.51 6.65 11.77 ; 
        END 
    END B 
    PIN SUB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 7.53 0.31 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 0.93 11.51 3.11 11.77 ; 
            RECT 2.11 0.95 4.29 1.21 ; 
            RECT 3.29 11.51 5.47 11.77 ; 
            RECT 4.47 0.95 6.65 1.21 ; 
            RECT 0.05 12.41 7.53 12.67 ; 
            RECT 0.05 0.31 0.31 12.41 ; 
            RECT 7.27 0.31 7.53 12.41 ; 
    END 
END rppd_w1_l10_s5 
END LIBRARY 

