VERSION 5.8 ; 
MACRO nmos_hv_w1_l0p5_f2_ring
    CLASS BLOCK  ;
    FOREIGN nmos_hv_w1_l0p5_f2_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.94 BY 3.34 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 1.68 2.93 1.94 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.28 2.12 2.66 2.38 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.8 2.93 1.06 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 3.89 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.8 1.17 1.5 ; 
            RECT 1.89 1.24 2.05 1.94 ; 
            RECT 2.77 0.8 2.93 1.5 ; 
            RECT 0.05 3.03 3.89 3.29 ; 
            RECT 0.05 0.31 0.31 3.03 ; 
            RECT 3.63 0.31 3.89 3.03 ; 
    END 
END nmos_hv_w1_l0p5_f2_ring 
END LIBRARY 

