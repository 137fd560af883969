VERSION 5.8 ; 
MACRO rppd_w0p5_l5_s2
    CLASS BLOCK  ;
    FOREIGN rppd_w0p5_l5_s2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.04 BY 7.72 ;
    PIN A 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.93 0.95 1.43 1.21 ; 
        END 
    END A 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.61 0.95 2.11 1.21 ; 
        END 
    END B 
    PIN SUB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 2.99 0.31 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 0.93 6.51 2.11 6.77 ; 
            RECT 0.05 7.41 2.99 7.67 ; 
            RECT 0.05 0.31 0.31 7.41 ; 
            RECT 2.73 0.31 2.99 7.41 ; 
    END 
END rppd_w0p5_l5_s2 
END LIBRARY 

