VERSION 5.8 ; 
MACRO pair_nmos_w1_l0p5_u2_abba
    CLASS BLOCK  ;
    FOREIGN pair_nmos_w1_l0p5_u2_abba 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.98 BY 5.6 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 2.48 10.04 2.76 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 2.97 10.04 3.25 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 4.095 10.04 4.375 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.94 4.585 10.04 4.865 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 0.9 9.97 1.16 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 10.93 0.31 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.01 0.9 1.17 2.28 ; 
            RECT 1.89 0.9 2.05 2.28 ; 
            RECT 3.65 0.9 3.81 2.28 ; 
            RECT 5.41 0.9 5.57 2.28 ; 
            RECT 7.17 0.9 7.33 2.28 ; 
            RECT 8.93 0.9 9.09 2.28 ; 
            RECT 9.81 0.9 9.97 2.28 ; 
            RECT 2.77 1.34 2.93 2.765 ; 
            RECT 2.745 2.475 2.955 2.765 ; 
            RECT 4.53 1.34 4.69 3.255 ; 
            RECT 4.505 2.965 4.715 3.255 ; 
            RECT 6.29 1.34 6.45 3.255 ; 
            RECT 6.265 2.965 6.475 3.255 ; 
            RECT 8.05 1.34 8.21 2.765 ; 
            RECT 8.025 2.475 8.235 2.765 ; 
            RECT 2.77 3.435 2.93 4.38 ; 
            RECT 2.745 4.09 2.955 4.38 ; 
            RECT 4.53 3.435 4.69 4.87 ; 
            RECT 4.505 4.58 4.715 4.87 ; 
            RECT 6.29 3.435 6.45 4.87 ; 
            RECT 6.265 4.58 6.475 4.87 ; 
            RECT 8.05 3.435 8.21 4.38 ; 
            RECT 8.025 4.09 8.235 4.38 ; 
            RECT 1.01 0.9 2.05 1.22 ; 
            RECT 8.93 0.9 9.97 1.22 ; 
            RECT 0.05 5.29 10.93 5.55 ; 
            RECT 0.05 0.31 0.31 5.29 ; 
            RECT 10.67 0.31 10.93 5.29 ; 
    END 
END pair_nmos_w1_l0p5_u2_abba 
END LIBRARY 

