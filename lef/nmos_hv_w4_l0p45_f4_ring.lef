VERSION 5.8 ; 
MACRO nmos_hv_w4_l0p45_f4_ring
    CLASS BLOCK  ;
    FOREIGN nmos_hv_w4_l0p45_f4_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.5 BY 3.93 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 2.27 4.49 2.53 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.28 2.71 4.22 2.97 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.71 4.49 0.97 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 5.45 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.71 1.17 2.09 ; 
            RECT 1.84 1.15 2 2.53 ; 
            RECT 2.67 0.71 2.83 2.09 ; 
            RECT 3.5 1.15 3.66 2.53 ; 
            RECT 4.33 0.71 4.49 2.09 ; 
            RECT 0.05 3.62 5.45 3.88 ; 
            RECT 0.05 0.31 0.31 3.62 ; 
            RECT 5.19 0.31 5.45 3.62 ; 
    END 
END nmos_hv_w4_l0p45_f4_ring 
END LIBRARY 

