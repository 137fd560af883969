VERSION 5.8 ; 
MACRO mirror_nmos_w1_l1_r1_o2
    CLASS BLOCK  ;
    FOREIGN mirror_nmos_w1_l1_r1_o2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 13.22 BY 4.655 ;
    PIN IN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 2.97 12.28 3.25 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 2.48 12.28 2.76 ; 
        END 
    END OUT1 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.9 12.21 1.16 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 13.17 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.9 1.17 2.28 ; 
            RECT 2.39 0.9 2.55 2.28 ; 
            RECT 5.15 0.9 5.31 2.28 ; 
            RECT 7.91 0.9 8.07 2.28 ; 
            RECT 10.67 0.9 10.83 2.28 ; 
            RECT 12.05 0.9 12.21 2.28 ; 
            RECT 3.77 1.34 3.93 2.765 ; 
            RECT 3.745 2.475 3.955 2.765 ; 
            RECT 6.53 1.34 6.69 3.695 ; 
            RECT 6.505 2.965 6.715 3.255 ; 
            RECT 9.29 1.34 9.45 2.765 ; 
            RECT 9.265 2.475 9.475 2.765 ; 
            RECT 2.66 3.435 10.56 3.695 ; 
            RECT 1.01 0.9 2.55 1.22 ; 
            RECT 10.67 0.9 12.21 1.22 ; 
            RECT 0.05 4.345 13.17 4.605 ; 
            RECT 0.05 0.31 0.31 4.345 ; 
            RECT 12.91 0.31 13.17 4.345 ; 
    END 
END mirror_nmos_w1_l1_r1_o2 
END LIBRARY 

