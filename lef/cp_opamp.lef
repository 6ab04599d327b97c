# cp_opamp: written by echpole build from echpole/src/views/lef.rs; do not edit
# sized from signoff/chargepump.limits.toml for CL 0.6211 pF and a UGF limit of 20 MHz
VERSION 5.8 ; 
MACRO cp_opamp
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 369.355 BY 61.680 ;
    PIN VINP 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 24.320 1.000 24.610 ; 
        END 
    END VINP 
    PIN VINN 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 23.620 1.000 23.910 ; 
        END 
    END VINN 
    PIN VOUT 
        DIRECTION OUTPUT TRISTATE ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 368.355 28.520 369.355 28.810 ; 
        END 
    END VOUT 
    PIN EN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 29.220 1.000 29.510 ; 
        END 
    END EN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 60.680 369.355 61.680 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 0.000 369.355 1.000 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.000 0.000 369.355 61.680 ; 
        LAYER Metal2 ;
            RECT 0.000 3.100 369.355 61.325 ; 
        LAYER Metal3 ;
            RECT 0.920 3.155 364.585 58.640 ; 
        LAYER Metal4 ;
            RECT 64.785 7.080 65.895 22.125 ; 
        LAYER Metal5 ;
            RECT 32.245 7.080 65.895 22.620 ; 
        LAYER TopMetal1 ;
            RECT 32.245 7.080 65.105 22.620 ; 
    END 
END cp_opamp 
END LIBRARY 

