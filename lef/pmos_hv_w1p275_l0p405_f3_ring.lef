VERSION 5.8 ; 
MACRO pmos_hv_w1p275_l0p405_f3_ring
    CLASS BLOCK  ;
    FOREIGN pmos_hv_w1p275_l0p405_f3_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.955 BY 3.72 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 1.85 3.735 2.11 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.49 2.29 3.465 2.55 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 0.97 3.735 1.23 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 4.695 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.22 0.97 1.38 1.67 ; 
            RECT 2.005 1.41 2.165 2.11 ; 
            RECT 2.79 0.97 2.95 1.67 ; 
            RECT 3.575 1.41 3.735 2.11 ; 
            RECT 0.26 3.2 4.695 3.46 ; 
            RECT 0.26 0.52 0.52 3.2 ; 
            RECT 4.435 0.52 4.695 3.2 ; 
    END 
END pmos_hv_w1p275_l0p405_f3_ring 
END LIBRARY 

