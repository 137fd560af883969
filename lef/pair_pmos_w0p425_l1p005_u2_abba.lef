VERSION 5.8 ; 
MACRO pair_pmos_w0p425_l1p005_u2_abba
    CLASS BLOCK  ;
    FOREIGN pair_pmos_w0p425_l1p005_u2_abba 0 0 ;
    ORIGIN 0 0 ;
    SIZE 16.45 BY 5.39 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 2.06 15.3 2.34 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 2.55 15.3 2.83 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 3.675 15.3 3.955 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.15 4.165 15.3 4.445 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.22 1.16 15.23 1.42 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.26 0.26 16.19 0.52 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 1.22 1.16 1.38 1.86 ; 
            RECT 2.605 1.16 2.765 1.86 ; 
            RECT 5.375 1.16 5.535 1.86 ; 
            RECT 8.145 1.16 8.305 1.86 ; 
            RECT 10.915 1.16 11.075 1.86 ; 
            RECT 13.685 1.16 13.845 1.86 ; 
            RECT 15.07 1.16 15.23 1.86 ; 
            RECT 3.99 1.6 4.15 2.345 ; 
            RECT 3.965 2.055 4.175 2.345 ; 
            RECT 6.76 1.6 6.92 2.835 ; 
            RECT 6.735 2.545 6.945 2.835 ; 
            RECT 9.53 1.6 9.69 2.835 ; 
            RECT 9.505 2.545 9.715 2.835 ; 
            RECT 12.3 1.6 12.46 2.345 ; 
            RECT 12.275 2.055 12.485 2.345 ; 
            RECT 3.99 3.015 4.15 3.96 ; 
            RECT 3.965 3.67 4.175 3.96 ; 
            RECT 6.76 3.015 6.92 4.45 ; 
            RECT 6.735 4.16 6.945 4.45 ; 
            RECT 9.53 3.015 9.69 4.45 ; 
            RECT 9.505 4.16 9.715 4.45 ; 
            RECT 12.3 3.015 12.46 3.96 ; 
            RECT 12.275 3.67 12.485 3.96 ; 
            RECT 1.22 1.16 2.765 1.43 ; 
            RECT 13.685 1.16 15.23 1.43 ; 
            RECT 0.26 4.87 16.19 5.13 ; 
            RECT 0.26 0.52 0.52 4.87 ; 
            RECT 15.93 0.52 16.19 4.87 ; 
    END 
END pair_pmos_w0p425_l1p005_u2_abba 
END LIBRARY 

