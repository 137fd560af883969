VERSION 5.8 ; 
MACRO pair_pmos_w2_l2_u4_abba
    CLASS BLOCK  ;
    FOREIGN pair_pmos_w2_l2_u4_abba 0 0 ;
    ORIGIN 0 0 ;
    SIZE 45.44 BY 7.03 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 3.7 44.29 3.98 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 4.19 44.29 4.47 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 5.315 44.29 5.595 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 5.805 44.29 6.085 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 1.1 44.22 1.36 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 45.18 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.22 1.1 1.38 3.5 ; 
            RECT 3.6 1.1 3.76 3.5 ; 
            RECT 8.36 1.1 8.52 3.5 ; 
            RECT 13.12 1.1 13.28 3.5 ; 
            RECT 17.88 1.1 18.04 3.5 ; 
            RECT 22.64 1.1 22.8 3.5 ; 
            RECT 27.4 1.1 27.56 3.5 ; 
            RECT 32.16 1.1 32.32 3.5 ; 
            RECT 36.92 1.1 37.08 3.5 ; 
            RECT 41.68 1.1 41.84 3.5 ; 
            RECT 44.06 1.1 44.22 3.5 ; 
            RECT 5.98 1.54 6.14 3.985 ; 
            RECT 5.955 3.695 6.165 3.985 ; 
            RECT 10.74 1.54 10.9 4.475 ; 
            RECT 10.715 4.185 10.925 4.475 ; 
            RECT 15.5 1.54 15.66 4.475 ; 
            RECT 15.475 4.185 15.685 4.475 ; 
            RECT 20.26 1.54 20.42 3.985 ; 
            RECT 20.235 3.695 20.445 3.985 ; 
            RECT 25.02 1.54 25.18 3.985 ; 
            RECT 24.995 3.695 25.205 3.985 ; 
            RECT 29.78 1.54 29.94 4.475 ; 
            RECT 29.755 4.185 29.965 4.475 ; 
            RECT 34.54 1.54 34.7 4.475 ; 
            RECT 34.515 4.185 34.725 4.475 ; 
            RECT 39.3 1.54 39.46 3.985 ; 
            RECT 39.275 3.695 39.485 3.985 ; 
            RECT 5.98 4.655 6.14 5.6 ; 
            RECT 5.955 5.31 6.165 5.6 ; 
            RECT 10.74 4.655 10.9 6.09 ; 
            RECT 10.715 5.8 10.925 6.09 ; 
            RECT 15.5 4.655 15.66 6.09 ; 
            RECT 15.475 5.8 15.685 6.09 ; 
            RECT 20.26 4.655 20.42 5.6 ; 
            RECT 20.235 5.31 20.445 5.6 ; 
            RECT 25.02 4.655 25.18 5.6 ; 
            RECT 24.995 5.31 25.205 5.6 ; 
            RECT 29.78 4.655 29.94 6.09 ; 
            RECT 29.755 5.8 29.965 6.09 ; 
            RECT 34.54 4.655 34.7 6.09 ; 
            RECT 34.515 5.8 34.725 6.09 ; 
            RECT 39.3 4.655 39.46 5.6 ; 
            RECT 39.275 5.31 39.485 5.6 ; 
            RECT 1.22 1.1 3.76 1.43 ; 
            RECT 41.68 1.1 44.22 1.43 ; 
            RECT 0.26 6.51 45.18 6.77 ; 
            RECT 0.26 0.52 0.52 6.51 ; 
            RECT 44.92 0.52 45.18 6.51 ; 
    END 
END pair_pmos_w2_l2_u4_abba 
END LIBRARY 

