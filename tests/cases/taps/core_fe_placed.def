# written by make tap-fixture: write_def of build/block/core_fe/4_place.odb (core_fe placed, with its taps)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN core_fe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 49920 23520 ) ;
ROW ROW_0 jutick 2400 2940 N DO 94 BY 1 STEP 480 0 ;
ROW ROW_1 jutick 2400 5880 FS DO 94 BY 1 STEP 480 0 ;
ROW ROW_2 jutick 2400 8820 N DO 94 BY 1 STEP 480 0 ;
ROW ROW_3 jutick 2400 11760 FS DO 94 BY 1 STEP 480 0 ;
ROW ROW_4 jutick 2400 14700 N DO 94 BY 1 STEP 480 0 ;
ROW ROW_5 jutick 2400 17640 FS DO 94 BY 1 STEP 480 0 ;
TRACKS X 240 DO 104 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 55 STEP 420 LAYER Metal1 ;
TRACKS X 240 DO 104 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 55 STEP 420 LAYER Metal2 ;
TRACKS X 240 DO 104 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 55 STEP 420 LAYER Metal3 ;
TRACKS X 240 DO 104 STEP 480 LAYER Metal4 ;
TRACKS Y 420 DO 55 STEP 420 LAYER Metal4 ;
TRACKS X 240 DO 104 STEP 480 LAYER Metal5 ;
TRACKS Y 420 DO 55 STEP 420 LAYER Metal5 ;
VIAS 4 ;
    - via1_2_1200_300_1_3_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 55 5 50  + ROWCOL 1 3  ;
    - via2_3_1200_300_1_3_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 3  ;
    - via3_4_1200_300_1_3_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 95 50  + ROWCOL 1 3  ;
    - via4_5_1200_1200_2_2_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 265 50 50 265  + ROWCOL 2 2  ;
END VIAS
COMPONENTS 40 ;
    - TAP_TAPCELL_ROW_0_0 JU_TAP + SOURCE DIST + FIXED ( 21120 2940 ) N ;
    - TAP_TAPCELL_ROW_0_1 JU_TAP + SOURCE DIST + FIXED ( 39840 2940 ) N ;
    - TAP_TAPCELL_ROW_1_2 JU_TAP + SOURCE DIST + FIXED ( 39840 5880 ) FS ;
    - TAP_TAPCELL_ROW_2_3 JU_TAP + SOURCE DIST + FIXED ( 21120 8820 ) N ;
    - TAP_TAPCELL_ROW_3_4 JU_TAP + SOURCE DIST + FIXED ( 39840 11760 ) FS ;
    - TAP_TAPCELL_ROW_4_5 JU_TAP + SOURCE DIST + FIXED ( 21120 14700 ) N ;
    - TAP_TAPCELL_ROW_5_6 JU_TAP + SOURCE DIST + FIXED ( 21120 17640 ) FS ;
    - TAP_TAPCELL_ROW_5_7 JU_TAP + SOURCE DIST + FIXED ( 39840 17640 ) FS ;
    - drive0 JU_INV_X1 + PLACED ( 5760 17640 ) FS ;
    - drive1 JU_INV_X1 + PLACED ( 6720 11760 ) FS ;
    - drive10 JU_INV_X1 + PLACED ( 22560 5880 ) FS ;
    - drive11 JU_INV_X1 + PLACED ( 24000 5880 ) FS ;
    - drive12 JU_INV_X1 + PLACED ( 29280 2940 ) N ;
    - drive13 JU_INV_X1 + PLACED ( 31680 2940 ) N ;
    - drive14 JU_INV_X1 + PLACED ( 36000 5880 ) FS ;
    - drive15 JU_INV_X1 + PLACED ( 37440 5880 ) FS ;
    - drive2 JU_INV_X1 + PLACED ( 8160 11760 ) FS ;
    - drive3 JU_INV_X1 + PLACED ( 10560 11760 ) FS ;
    - drive4 JU_INV_X1 + PLACED ( 13440 11760 ) FS ;
    - drive5 JU_INV_X1 + PLACED ( 16320 11760 ) FS ;
    - drive6 JU_INV_X1 + PLACED ( 18720 11760 ) FS ;
    - drive7 JU_INV_X1 + PLACED ( 22560 14700 ) N ;
    - drive8 JU_INV_X1 + PLACED ( 24480 11760 ) FS ;
    - drive9 JU_INV_X1 + PLACED ( 22560 8820 ) N ;
    - stage0 JU_DLY_TDC_X1 + PLACED ( 2880 14700 ) N ;
    - stage1 JU_DLY_TDC_X1 + PLACED ( 4800 14700 ) N ;
    - stage10 JU_DLY_TDC_X1 + PLACED ( 24000 8820 ) N ;
    - stage11 JU_DLY_TDC_X1 + PLACED ( 25440 5880 ) FS ;
    - stage12 JU_DLY_TDC_X1 + PLACED ( 27360 5880 ) FS ;
    - stage13 JU_DLY_TDC_X1 + PLACED ( 29760 5880 ) FS ;
    - stage14 JU_DLY_TDC_X1 + PLACED ( 32160 5880 ) FS ;
    - stage15 JU_DLY_TDC_X1 + PLACED ( 34080 5880 ) FS ;
    - stage2 JU_DLY_TDC_X1 + PLACED ( 6720 14700 ) N ;
    - stage3 JU_DLY_TDC_X1 + PLACED ( 8640 14700 ) N ;
    - stage4 JU_DLY_TDC_X1 + PLACED ( 11520 14700 ) N ;
    - stage5 JU_DLY_TDC_X1 + PLACED ( 13920 14700 ) N ;
    - stage6 JU_DLY_TDC_X1 + PLACED ( 16800 14700 ) N ;
    - stage7 JU_DLY_TDC_X1 + PLACED ( 18720 14700 ) N ;
    - stage8 JU_DLY_TDC_X1 + PLACED ( 20640 11760 ) FS ;
    - stage9 JU_DLY_TDC_X1 + PLACED ( 22560 11760 ) FS ;
END COMPONENTS
PINS 19 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal5 ( -22560 -600 ) ( 22560 600 )
        + FIXED ( 24960 11760 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal5 ( -22560 -600 ) ( 22560 600 )
        + LAYER Metal5 ( -22560 -12360 ) ( 22560 -11160 )
        + FIXED ( 24960 17640 ) N ;
    - start + NET start + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 32880 23160 ) N ;
    - tap0 + NET tap0 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 25200 23160 ) N ;
    - tap1 + NET tap1 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 26160 23160 ) N ;
    - tap10 + NET tap10 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 20400 23160 ) N ;
    - tap11 + NET tap11 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 18480 23160 ) N ;
    - tap12 + NET tap12 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 28080 23160 ) N ;
    - tap13 + NET tap13 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 29040 23160 ) N ;
    - tap14 + NET tap14 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 23280 23160 ) N ;
    - tap15 + NET tap15 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 27120 23160 ) N ;
    - tap2 + NET tap2 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 19440 23160 ) N ;
    - tap3 + NET tap3 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 30960 23160 ) N ;
    - tap4 + NET tap4 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 22320 23160 ) N ;
    - tap5 + NET tap5 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 31920 23160 ) N ;
    - tap6 + NET tap6 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 17520 23160 ) N ;
    - tap7 + NET tap7 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 24240 23160 ) N ;
    - tap8 + NET tap8 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 21360 23160 ) N ;
    - tap9 + NET tap9 + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 30000 23160 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal5 1200 + SHAPE STRIPE ( 2400 11760 ) ( 47520 11760 )
      NEW Metal4 1200 + SHAPE STRIPE ( 45600 5730 ) ( 45600 17790 )
      NEW Metal4 1200 + SHAPE STRIPE ( 30240 5730 ) ( 30240 17790 )
      NEW Metal4 1200 + SHAPE STRIPE ( 14880 5730 ) ( 14880 17790 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 2400 17640 ) ( 47520 17640 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 2400 11760 ) ( 47520 11760 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 2400 5880 ) ( 47520 5880 )
      NEW Metal4 0 + SHAPE STRIPE ( 45600 11760 ) via4_5_1200_1200_2_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 30240 11760 ) via4_5_1200_1200_2_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 14880 11760 ) via4_5_1200_1200_2_2_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 45600 17640 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 45600 17640 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 45600 17640 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 45600 11760 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 45600 11760 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 45600 11760 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 45600 5880 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 45600 5880 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 45600 5880 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 30240 17640 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 30240 17640 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 30240 17640 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 30240 11760 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 30240 11760 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 30240 11760 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 30240 5880 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 30240 5880 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 30240 5880 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 14880 17640 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 14880 17640 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 14880 17640 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 14880 11760 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 14880 11760 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 14880 11760 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 14880 5880 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 14880 5880 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 14880 5880 ) via1_2_1200_300_1_3_410_410 ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal5 1200 + SHAPE STRIPE ( 2400 17640 ) ( 47520 17640 )
      NEW Metal5 1200 + SHAPE STRIPE ( 2400 5880 ) ( 47520 5880 )
      NEW Metal4 1200 + SHAPE STRIPE ( 37920 2790 ) ( 37920 20730 )
      NEW Metal4 1200 + SHAPE STRIPE ( 22560 2790 ) ( 22560 20730 )
      NEW Metal4 1200 + SHAPE STRIPE ( 7200 2790 ) ( 7200 20730 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 2400 20580 ) ( 47520 20580 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 2400 14700 ) ( 47520 14700 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 2400 8820 ) ( 47520 8820 )
      NEW Metal1 300 + SHAPE FOLLOWPIN ( 2400 2940 ) ( 47520 2940 )
      NEW Metal4 0 + SHAPE STRIPE ( 37920 17640 ) via4_5_1200_1200_2_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 37920 5880 ) via4_5_1200_1200_2_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 22560 17640 ) via4_5_1200_1200_2_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 22560 5880 ) via4_5_1200_1200_2_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 7200 17640 ) via4_5_1200_1200_2_2_480_480
      NEW Metal4 0 + SHAPE STRIPE ( 7200 5880 ) via4_5_1200_1200_2_2_480_480
      NEW Metal3 0 + SHAPE STRIPE ( 37920 20580 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 37920 20580 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 37920 20580 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 37920 14700 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 37920 14700 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 37920 14700 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 37920 8820 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 37920 8820 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 37920 8820 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 37920 2940 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 37920 2940 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 37920 2940 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 22560 20580 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 22560 20580 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 22560 20580 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 22560 14700 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 22560 14700 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 22560 14700 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 22560 8820 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 22560 8820 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 22560 8820 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 22560 2940 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 22560 2940 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 22560 2940 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 7200 20580 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 7200 20580 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 7200 20580 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 7200 14700 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 7200 14700 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 7200 14700 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 7200 8820 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 7200 8820 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 7200 8820 ) via1_2_1200_300_1_3_410_410
      NEW Metal3 0 + SHAPE STRIPE ( 7200 2940 ) via3_4_1200_300_1_3_410_410
      NEW Metal2 0 + SHAPE STRIPE ( 7200 2940 ) via2_3_1200_300_1_3_410_410
      NEW Metal1 0 + SHAPE STRIPE ( 7200 2940 ) via1_2_1200_300_1_3_410_410 ;
END SPECIALNETS
NETS 33 ;
    - line0 ( stage1 A ) ( stage0 X ) ( drive0 A ) + USE SIGNAL ;
    - line1 ( stage2 A ) ( stage1 X ) ( drive1 A ) + USE SIGNAL ;
    - line10 ( stage11 A ) ( stage10 X ) ( drive10 A ) + USE SIGNAL ;
    - line11 ( stage12 A ) ( stage11 X ) ( drive11 A ) + USE SIGNAL ;
    - line12 ( stage13 A ) ( stage12 X ) ( drive12 A ) + USE SIGNAL ;
    - line13 ( stage14 A ) ( stage13 X ) ( drive13 A ) + USE SIGNAL ;
    - line14 ( stage15 A ) ( stage14 X ) ( drive14 A ) + USE SIGNAL ;
    - line15 ( stage15 X ) ( drive15 A ) + USE SIGNAL ;
    - line2 ( stage3 A ) ( stage2 X ) ( drive2 A ) + USE SIGNAL ;
    - line3 ( stage4 A ) ( stage3 X ) ( drive3 A ) + USE SIGNAL ;
    - line4 ( stage5 A ) ( stage4 X ) ( drive4 A ) + USE SIGNAL ;
    - line5 ( stage6 A ) ( stage5 X ) ( drive5 A ) + USE SIGNAL ;
    - line6 ( stage7 A ) ( stage6 X ) ( drive6 A ) + USE SIGNAL ;
    - line7 ( stage8 A ) ( stage7 X ) ( drive7 A ) + USE SIGNAL ;
    - line8 ( stage9 A ) ( stage8 X ) ( drive8 A ) + USE SIGNAL ;
    - line9 ( stage9 X ) ( stage10 A ) ( drive9 A ) + USE SIGNAL ;
    - start ( PIN start ) ( stage0 A ) + USE SIGNAL ;
    - tap0 ( PIN tap0 ) ( drive0 Y ) + USE SIGNAL ;
    - tap1 ( PIN tap1 ) ( drive1 Y ) + USE SIGNAL ;
    - tap10 ( PIN tap10 ) ( drive10 Y ) + USE SIGNAL ;
    - tap11 ( PIN tap11 ) ( drive11 Y ) + USE SIGNAL ;
    - tap12 ( PIN tap12 ) ( drive12 Y ) + USE SIGNAL ;
    - tap13 ( PIN tap13 ) ( drive13 Y ) + USE SIGNAL ;
    - tap14 ( PIN tap14 ) ( drive14 Y ) + USE SIGNAL ;
    - tap15 ( PIN tap15 ) ( drive15 Y ) + USE SIGNAL ;
    - tap2 ( PIN tap2 ) ( drive2 Y ) + USE SIGNAL ;
    - tap3 ( PIN tap3 ) ( drive3 Y ) + USE SIGNAL ;
    - tap4 ( PIN tap4 ) ( drive4 Y ) + USE SIGNAL ;
    - tap5 ( PIN tap5 ) ( drive5 Y ) + USE SIGNAL ;
    - tap6 ( PIN tap6 ) ( drive6 Y ) + USE SIGNAL ;
    - tap7 ( PIN tap7 ) ( drive7 Y ) + USE SIGNAL ;
    - tap8 ( PIN tap8 ) ( drive8 Y ) + USE SIGNAL ;
    - tap9 ( PIN tap9 ) ( drive9 Y ) + USE SIGNAL ;
END NETS
END DESIGN
