VERSION 5.8 ; 
MACRO nmos_hv_w0p3_l0p45_f1_ring
    CLASS BLOCK  ;
    FOREIGN nmos_hv_w0p3_l0p45_f1_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.01 BY 3.24 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 1.58 2 1.84 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.28 2.02 1.73 2.28 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.7 2 0.96 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 2.96 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.7 1.17 1.4 ; 
            RECT 1.84 1.14 2 1.84 ; 
            RECT 0.05 2.93 2.96 3.19 ; 
            RECT 0.05 0.31 0.31 2.93 ; 
            RECT 2.7 0.31 2.96 2.93 ; 
    END 
END nmos_hv_w0p3_l0p45_f1_ring 
END LIBRARY 

