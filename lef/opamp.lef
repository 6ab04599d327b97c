# opamp: written by echpole build from echpole/src/views/lef.rs; do not edit
VERSION 5.8 ; 
MACRO opamp
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 182.730 BY 59.190 ;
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
                RECT 181.730 29.520 182.730 29.810 ; 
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
                RECT 0.000 58.190 182.730 59.190 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 0.000 182.730 1.000 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 182.730 59.190 ; 
        LAYER Metal2 ;
            RECT 0.000 3.100 182.730 58.835 ; 
        LAYER Metal3 ;
            RECT 0.000 3.155 155.880 56.150 ; 
        LAYER Metal4 ;
            RECT 95.260 30.810 96.370 44.375 ; 
        LAYER Metal5 ;
            RECT 95.260 30.810 125.950 44.870 ; 
        LAYER TopMetal1 ;
            RECT 96.050 30.810 125.950 44.870 ; 
    END 
END opamp 
END LIBRARY 

