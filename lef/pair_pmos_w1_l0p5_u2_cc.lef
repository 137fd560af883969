VERSION 5.8 ; 
MACRO pair_pmos_w1_l0p5_u2_cc
    CLASS BLOCK  ;
    FOREIGN pair_pmos_w1_l0p5_u2_cc 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.05 BY 10.39 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.53 2.69 7.11 2.97 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.53 3.18 7.11 3.46 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.53 4.305 7.11 4.585 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.53 4.795 7.11 5.075 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.6 1.11 7.04 1.37 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 9.79 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.6 1.11 1.76 2.49 ; 
            RECT 2.48 1.11 2.64 2.49 ; 
            RECT 4.24 1.11 4.4 2.49 ; 
            RECT 6 1.11 6.16 2.49 ; 
            RECT 6.88 1.11 7.04 2.49 ; 
            RECT 3.36 1.55 3.52 2.975 ; 
            RECT 3.335 2.685 3.545 2.975 ; 
            RECT 5.12 1.55 5.28 3.465 ; 
            RECT 5.095 3.175 5.305 3.465 ; 
            RECT 3.36 3.645 3.52 4.59 ; 
            RECT 3.335 4.3 3.545 4.59 ; 
            RECT 5.12 3.645 5.28 5.08 ; 
            RECT 5.095 4.79 5.305 5.08 ; 
            RECT 1.6 1.11 2.64 1.43 ; 
            RECT 6 1.11 7.04 1.43 ; 
            RECT 1.6 5.48 7.04 5.74 ; 
            RECT 1.6 5.48 1.76 6.86 ; 
            RECT 2.48 5.48 2.64 6.86 ; 
            RECT 4.24 5.48 4.4 6.86 ; 
            RECT 6 5.48 6.16 6.86 ; 
            RECT 6.88 5.48 7.04 6.86 ; 
            RECT 3.36 5.92 3.52 7.835 ; 
            RECT 3.335 7.545 3.545 7.835 ; 
            RECT 5.12 5.92 5.28 7.345 ; 
            RECT 5.095 7.055 5.305 7.345 ; 
            RECT 3.36 8.015 3.52 9.45 ; 
            RECT 3.335 9.16 3.545 9.45 ; 
            RECT 5.12 8.015 5.28 8.96 ; 
            RECT 5.095 8.67 5.305 8.96 ; 
            RECT 1.6 5.48 2.64 5.8 ; 
            RECT 6 5.48 7.04 5.8 ; 
            RECT 0.94 1.11 1.23 5.74 ; 
            RECT 0.94 1.11 1.6 1.37 ; 
            RECT 0.94 5.48 1.6 5.74 ; 
            RECT 7.41 2.685 7.7 7.345 ; 
            RECT 7.88 3.175 8.17 7.835 ; 
            RECT 8.35 4.3 8.64 8.96 ; 
            RECT 8.82 4.79 9.11 9.45 ; 
            RECT 0.26 9.87 9.79 10.13 ; 
            RECT 0.26 0.52 0.52 9.87 ; 
            RECT 9.53 0.52 9.79 9.87 ; 
        LAYER Metal2 ;
            RECT 1.53 7.06 7.11 7.34 ; 
            RECT 1.53 7.55 7.11 7.83 ; 
            RECT 1.53 8.675 7.11 8.955 ; 
            RECT 1.53 9.165 7.11 9.445 ; 
            RECT 7.11 2.69 7.7 2.97 ; 
            RECT 7.11 7.06 7.7 7.34 ; 
            RECT 7.11 3.18 8.17 3.46 ; 
            RECT 7.11 7.55 8.17 7.83 ; 
            RECT 7.11 4.305 8.64 4.585 ; 
            RECT 7.11 8.675 8.64 8.955 ; 
            RECT 7.11 4.795 9.11 5.075 ; 
            RECT 7.11 9.165 9.11 9.445 ; 
    END 
END pair_pmos_w1_l0p5_u2_cc 
END LIBRARY 

