VERSION 5.8 ; 
MACRO rppd_w0p505_l5p005_s2
    CLASS BLOCK  ;
    FOREIGN rppd_w0p505_l5p005_s2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.05 BY 7.725 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.93 0.95 1.435 1.21 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.615 0.95 2.12 1.21 ; 
        END 
    END B 
    PIN SUB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 3 0.31 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 0.93 6.515 2.12 6.775 ; 
            RECT 0.05 7.415 3 7.675 ; 
            RECT 0.05 0.31 0.31 7.415 ; 
            RECT 2.74 0.31 3 7.415 ; 
    END 
END rppd_w0p505_l5p005_s2 
END LIBRARY 

