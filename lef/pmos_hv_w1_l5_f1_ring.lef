VERSION 5.8 ; 
MACRO pmos_hv_w1_l5_f1_ring
    CLASS BLOCK  ;
    FOREIGN pmos_hv_w1_l5_f1_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.98 BY 4.35 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 2.48 6.76 2.74 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.49 2.92 6.49 3.18 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 0.92 6.76 1.18 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 7.72 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.22 0.92 1.38 2.3 ; 
            RECT 6.6 1.36 6.76 2.74 ; 
            RECT 0.26 3.83 7.72 4.09 ; 
            RECT 0.26 0.52 0.52 3.83 ; 
            RECT 7.46 0.52 7.72 3.83 ; 
    END 
END pmos_hv_w1_l5_f1_ring 
END LIBRARY 

