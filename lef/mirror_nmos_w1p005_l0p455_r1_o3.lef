VERSION 5.8 ; 
MACRO mirror_nmos_w1p005_l0p455_r1_o3
    CLASS BLOCK  ;
    FOREIGN mirror_nmos_w1p005_l0p455_r1_o3 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.53 BY 4.655 ;
    PIN IN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 2.97 9.59 3.25 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 2.48 9.59 2.76 ; 
        END 
    END OUT1 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.9 9.52 1.16 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 10.48 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.9 1.17 2.28 ; 
            RECT 1.845 0.9 2.005 2.28 ; 
            RECT 3.515 0.9 3.675 2.28 ; 
            RECT 5.185 0.9 5.345 2.28 ; 
            RECT 6.855 0.9 7.015 2.28 ; 
            RECT 8.525 0.9 8.685 2.28 ; 
            RECT 9.36 0.9 9.52 2.28 ; 
            RECT 2.68 1.34 2.84 2.765 ; 
            RECT 2.655 2.475 2.865 2.765 ; 
            RECT 4.35 1.34 4.51 3.695 ; 
            RECT 4.325 2.965 4.535 3.255 ; 
            RECT 6.02 1.34 6.18 2.765 ; 
            RECT 5.995 2.475 6.205 2.765 ; 
            RECT 7.69 1.34 7.85 2.765 ; 
            RECT 7.665 2.475 7.875 2.765 ; 
            RECT 2.115 3.435 8.415 3.695 ; 
            RECT 1.01 0.9 2.005 1.22 ; 
            RECT 8.525 0.9 9.52 1.22 ; 
            RECT 0.05 4.345 10.48 4.605 ; 
            RECT 0.05 0.31 0.31 4.345 ; 
            RECT 10.22 0.31 10.48 4.345 ; 
    END 
END mirror_nmos_w1p005_l0p455_r1_o3 
END LIBRARY 

