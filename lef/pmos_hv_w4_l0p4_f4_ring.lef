VERSION 5.8 ; 
MACRO pmos_hv_w4_l0p4_f4_ring
    CLASS BLOCK  ;
    FOREIGN pmos_hv_w4_l0p4_f4_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.72 BY 4.35 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 2.48 4.5 2.74 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.49 2.92 4.23 3.18 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 0.92 4.5 1.18 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 5.46 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.22 0.92 1.38 2.3 ; 
            RECT 2 1.36 2.16 2.74 ; 
            RECT 2.78 0.92 2.94 2.3 ; 
            RECT 3.56 1.36 3.72 2.74 ; 
            RECT 4.34 0.92 4.5 2.3 ; 
            RECT 0.26 3.83 5.46 4.09 ; 
            RECT 0.26 0.52 0.52 3.83 ; 
            RECT 5.2 0.52 5.46 3.83 ; 
    END 
END pmos_hv_w4_l0p4_f4_ring 
END LIBRARY 

