# opamp: written by echpole build from echpole/src/views/lef.rs; do not edit
VERSION 5.8 ; 
MACRO opamp
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 194.630 BY 59.180 ;
    PIN VINP 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 21.120 1.000 21.410 ; 
        END 
    END VINP 
    PIN VINN 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 20.420 1.000 20.710 ; 
        END 
    END VINN 
    PIN VOUT 
        DIRECTION OUTPUT TRISTATE ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 193.630 29.520 194.630 29.810 ; 
        END 
    END VOUT 
    PIN EN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 28.120 1.000 28.410 ; 
        END 
    END EN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 58.180 194.630 59.180 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 0.000 194.630 1.000 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 194.630 59.180 ; 
        LAYER Metal2 ;
            RECT 0.000 3.100 194.630 58.825 ; 
        LAYER Metal3 ;
            RECT 0.000 3.155 163.590 56.140 ; 
        LAYER Metal4 ;
            RECT 98.780 30.810 99.890 44.375 ; 
        LAYER Metal5 ;
            RECT 98.780 30.810 129.470 44.870 ; 
        LAYER TopMetal1 ;
            RECT 99.570 30.810 129.470 44.870 ; 
    END 
END opamp 
END LIBRARY 

