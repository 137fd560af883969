VERSION 5.8 ; 
MACRO nmos_hv_w1_l5_f1_ring
    CLASS BLOCK  ;
    FOREIGN nmos_hv_w1_l5_f1_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.56 BY 3.93 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 2.27 6.55 2.53 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.28 2.71 6.28 2.97 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.71 6.55 0.97 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 7.51 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.71 1.17 2.09 ; 
            RECT 6.39 1.15 6.55 2.53 ; 
            RECT 0.05 3.62 7.51 3.88 ; 
            RECT 0.05 0.31 0.31 3.62 ; 
            RECT 7.25 0.31 7.51 3.62 ; 
    END 
END nmos_hv_w1_l5_f1_ring 
END LIBRARY 

