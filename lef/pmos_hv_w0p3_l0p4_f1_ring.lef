VERSION 5.8 ; 
MACRO pmos_hv_w0p3_l0p4_f1_ring
    CLASS BLOCK  ;
    FOREIGN pmos_hv_w0p3_l0p4_f1_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.38 BY 3.66 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 1.79 2.16 2.05 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.49 2.23 1.89 2.49 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 0.91 2.16 1.17 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 3.12 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.22 0.91 1.38 1.61 ; 
            RECT 2 1.35 2.16 2.05 ; 
            RECT 0.26 3.14 3.12 3.4 ; 
            RECT 0.26 0.52 0.52 3.14 ; 
            RECT 2.86 0.52 3.12 3.14 ; 
    END 
END pmos_hv_w0p3_l0p4_f1_ring 
END LIBRARY 

