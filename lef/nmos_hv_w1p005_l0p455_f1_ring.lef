VERSION 5.8 ; 
MACRO nmos_hv_w1p005_l0p455_f1_ring
    CLASS BLOCK  ;
    FOREIGN nmos_hv_w1p005_l0p455_f1_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.015 BY 3.93 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 2.27 2.005 2.53 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.28 2.71 1.735 2.97 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.71 2.005 0.97 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 2.965 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.71 1.17 2.09 ; 
            RECT 1.845 1.15 2.005 2.53 ; 
            RECT 0.05 3.62 2.965 3.88 ; 
            RECT 0.05 0.31 0.31 3.62 ; 
            RECT 2.705 0.31 2.965 3.62 ; 
    END 
END nmos_hv_w1p005_l0p455_f1_ring 
END LIBRARY 

