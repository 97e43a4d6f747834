# written by make tap-fixture: rows and components of build/block/core_fe/6_fill.odb (core_fe placed and filled, with its taps)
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
GCELLGRID X 0 DO 6 STEP 7200 ;
GCELLGRID Y 0 DO 3 STEP 7200 ;
VIAS 4 ;
    - via1_2_1200_300_1_3_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 55 5 50  + ROWCOL 1 3  ;
    - via2_3_1200_300_1_3_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 3  ;
    - via3_4_1200_300_1_3_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 95 50  + ROWCOL 1 3  ;
    - via4_5_1200_1200_2_2_480_480 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 265 50 50 265  + ROWCOL 2 2  ;
END VIAS
COMPONENTS 468 ;
    - FILLER_0_0 JU_FILL1 + SOURCE DIST + PLACED ( 2400 2940 ) N ;
    - FILLER_0_1 JU_FILL1 + SOURCE DIST + PLACED ( 2880 2940 ) N ;
    - FILLER_0_10 JU_FILL1 + SOURCE DIST + PLACED ( 7200 2940 ) N ;
    - FILLER_0_11 JU_FILL1 + SOURCE DIST + PLACED ( 7680 2940 ) N ;
    - FILLER_0_12 JU_FILL1 + SOURCE DIST + PLACED ( 8160 2940 ) N ;
    - FILLER_0_13 JU_FILL1 + SOURCE DIST + PLACED ( 8640 2940 ) N ;
    - FILLER_0_14 JU_FILL1 + SOURCE DIST + PLACED ( 9120 2940 ) N ;
    - FILLER_0_15 JU_FILL1 + SOURCE DIST + PLACED ( 9600 2940 ) N ;
    - FILLER_0_16 JU_FILL1 + SOURCE DIST + PLACED ( 10080 2940 ) N ;
    - FILLER_0_17 JU_FILL1 + SOURCE DIST + PLACED ( 10560 2940 ) N ;
    - FILLER_0_18 JU_FILL1 + SOURCE DIST + PLACED ( 11040 2940 ) N ;
    - FILLER_0_19 JU_FILL1 + SOURCE DIST + PLACED ( 11520 2940 ) N ;
    - FILLER_0_2 JU_FILL1 + SOURCE DIST + PLACED ( 3360 2940 ) N ;
    - FILLER_0_20 JU_FILL1 + SOURCE DIST + PLACED ( 12000 2940 ) N ;
    - FILLER_0_21 JU_FILL1 + SOURCE DIST + PLACED ( 12480 2940 ) N ;
    - FILLER_0_22 JU_FILL1 + SOURCE DIST + PLACED ( 12960 2940 ) N ;
    - FILLER_0_23 JU_FILL1 + SOURCE DIST + PLACED ( 13440 2940 ) N ;
    - FILLER_0_24 JU_FILL1 + SOURCE DIST + PLACED ( 13920 2940 ) N ;
    - FILLER_0_25 JU_FILL1 + SOURCE DIST + PLACED ( 14400 2940 ) N ;
    - FILLER_0_26 JU_FILL1 + SOURCE DIST + PLACED ( 14880 2940 ) N ;
    - FILLER_0_27 JU_FILL1 + SOURCE DIST + PLACED ( 15360 2940 ) N ;
    - FILLER_0_28 JU_FILL1 + SOURCE DIST + PLACED ( 15840 2940 ) N ;
    - FILLER_0_29 JU_FILL1 + SOURCE DIST + PLACED ( 16320 2940 ) N ;
    - FILLER_0_3 JU_FILL1 + SOURCE DIST + PLACED ( 3840 2940 ) N ;
    - FILLER_0_30 JU_FILL1 + SOURCE DIST + PLACED ( 16800 2940 ) N ;
    - FILLER_0_31 JU_FILL1 + SOURCE DIST + PLACED ( 17280 2940 ) N ;
    - FILLER_0_32 JU_FILL1 + SOURCE DIST + PLACED ( 17760 2940 ) N ;
    - FILLER_0_33 JU_FILL1 + SOURCE DIST + PLACED ( 18240 2940 ) N ;
    - FILLER_0_34 JU_FILL1 + SOURCE DIST + PLACED ( 18720 2940 ) N ;
    - FILLER_0_35 JU_FILL1 + SOURCE DIST + PLACED ( 19200 2940 ) N ;
    - FILLER_0_36 JU_FILL1 + SOURCE DIST + PLACED ( 19680 2940 ) N ;
    - FILLER_0_37 JU_FILL1 + SOURCE DIST + PLACED ( 20160 2940 ) N ;
    - FILLER_0_38 JU_FILL1 + SOURCE DIST + PLACED ( 20640 2940 ) N ;
    - FILLER_0_4 JU_FILL1 + SOURCE DIST + PLACED ( 4320 2940 ) N ;
    - FILLER_0_42 JU_FILL1 + SOURCE DIST + PLACED ( 22560 2940 ) N ;
    - FILLER_0_43 JU_FILL1 + SOURCE DIST + PLACED ( 23040 2940 ) N ;
    - FILLER_0_44 JU_FILL1 + SOURCE DIST + PLACED ( 23520 2940 ) N ;
    - FILLER_0_45 JU_FILL1 + SOURCE DIST + PLACED ( 24000 2940 ) N ;
    - FILLER_0_46 JU_FILL1 + SOURCE DIST + PLACED ( 24480 2940 ) N ;
    - FILLER_0_47 JU_FILL1 + SOURCE DIST + PLACED ( 24960 2940 ) N ;
    - FILLER_0_48 JU_FILL1 + SOURCE DIST + PLACED ( 25440 2940 ) N ;
    - FILLER_0_49 JU_FILL1 + SOURCE DIST + PLACED ( 25920 2940 ) N ;
    - FILLER_0_5 JU_FILL1 + SOURCE DIST + PLACED ( 4800 2940 ) N ;
    - FILLER_0_50 JU_FILL1 + SOURCE DIST + PLACED ( 26400 2940 ) N ;
    - FILLER_0_51 JU_FILL1 + SOURCE DIST + PLACED ( 26880 2940 ) N ;
    - FILLER_0_52 JU_FILL1 + SOURCE DIST + PLACED ( 27360 2940 ) N ;
    - FILLER_0_53 JU_FILL1 + SOURCE DIST + PLACED ( 27840 2940 ) N ;
    - FILLER_0_54 JU_FILL1 + SOURCE DIST + PLACED ( 28320 2940 ) N ;
    - FILLER_0_55 JU_FILL1 + SOURCE DIST + PLACED ( 28800 2940 ) N ;
    - FILLER_0_59 JU_FILL1 + SOURCE DIST + PLACED ( 30720 2940 ) N ;
    - FILLER_0_6 JU_FILL1 + SOURCE DIST + PLACED ( 5280 2940 ) N ;
    - FILLER_0_60 JU_FILL1 + SOURCE DIST + PLACED ( 31200 2940 ) N ;
    - FILLER_0_64 JU_FILL1 + SOURCE DIST + PLACED ( 33120 2940 ) N ;
    - FILLER_0_65 JU_FILL1 + SOURCE DIST + PLACED ( 33600 2940 ) N ;
    - FILLER_0_66 JU_FILL1 + SOURCE DIST + PLACED ( 34080 2940 ) N ;
    - FILLER_0_67 JU_FILL1 + SOURCE DIST + PLACED ( 34560 2940 ) N ;
    - FILLER_0_68 JU_FILL1 + SOURCE DIST + PLACED ( 35040 2940 ) N ;
    - FILLER_0_69 JU_FILL1 + SOURCE DIST + PLACED ( 35520 2940 ) N ;
    - FILLER_0_7 JU_FILL1 + SOURCE DIST + PLACED ( 5760 2940 ) N ;
    - FILLER_0_70 JU_FILL1 + SOURCE DIST + PLACED ( 36000 2940 ) N ;
    - FILLER_0_71 JU_FILL1 + SOURCE DIST + PLACED ( 36480 2940 ) N ;
    - FILLER_0_72 JU_FILL1 + SOURCE DIST + PLACED ( 36960 2940 ) N ;
    - FILLER_0_73 JU_FILL1 + SOURCE DIST + PLACED ( 37440 2940 ) N ;
    - FILLER_0_74 JU_FILL1 + SOURCE DIST + PLACED ( 37920 2940 ) N ;
    - FILLER_0_75 JU_FILL1 + SOURCE DIST + PLACED ( 38400 2940 ) N ;
    - FILLER_0_76 JU_FILL1 + SOURCE DIST + PLACED ( 38880 2940 ) N ;
    - FILLER_0_77 JU_FILL1 + SOURCE DIST + PLACED ( 39360 2940 ) N ;
    - FILLER_0_8 JU_FILL1 + SOURCE DIST + PLACED ( 6240 2940 ) N ;
    - FILLER_0_81 JU_FILL1 + SOURCE DIST + PLACED ( 41280 2940 ) N ;
    - FILLER_0_82 JU_FILL1 + SOURCE DIST + PLACED ( 41760 2940 ) N ;
    - FILLER_0_83 JU_FILL1 + SOURCE DIST + PLACED ( 42240 2940 ) N ;
    - FILLER_0_84 JU_FILL1 + SOURCE DIST + PLACED ( 42720 2940 ) N ;
    - FILLER_0_85 JU_FILL1 + SOURCE DIST + PLACED ( 43200 2940 ) N ;
    - FILLER_0_86 JU_FILL1 + SOURCE DIST + PLACED ( 43680 2940 ) N ;
    - FILLER_0_87 JU_FILL1 + SOURCE DIST + PLACED ( 44160 2940 ) N ;
    - FILLER_0_88 JU_FILL1 + SOURCE DIST + PLACED ( 44640 2940 ) N ;
    - FILLER_0_89 JU_FILL1 + SOURCE DIST + PLACED ( 45120 2940 ) N ;
    - FILLER_0_9 JU_FILL1 + SOURCE DIST + PLACED ( 6720 2940 ) N ;
    - FILLER_0_90 JU_FILL1 + SOURCE DIST + PLACED ( 45600 2940 ) N ;
    - FILLER_0_91 JU_FILL1 + SOURCE DIST + PLACED ( 46080 2940 ) N ;
    - FILLER_0_92 JU_FILL1 + SOURCE DIST + PLACED ( 46560 2940 ) N ;
    - FILLER_0_93 JU_FILL1 + SOURCE DIST + PLACED ( 47040 2940 ) N ;
    - FILLER_1_0 JU_FILL1 + SOURCE DIST + PLACED ( 2400 5880 ) FS ;
    - FILLER_1_1 JU_FILL1 + SOURCE DIST + PLACED ( 2880 5880 ) FS ;
    - FILLER_1_10 JU_FILL1 + SOURCE DIST + PLACED ( 7200 5880 ) FS ;
    - FILLER_1_11 JU_FILL1 + SOURCE DIST + PLACED ( 7680 5880 ) FS ;
    - FILLER_1_12 JU_FILL1 + SOURCE DIST + PLACED ( 8160 5880 ) FS ;
    - FILLER_1_13 JU_FILL1 + SOURCE DIST + PLACED ( 8640 5880 ) FS ;
    - FILLER_1_14 JU_FILL1 + SOURCE DIST + PLACED ( 9120 5880 ) FS ;
    - FILLER_1_15 JU_FILL1 + SOURCE DIST + PLACED ( 9600 5880 ) FS ;
    - FILLER_1_16 JU_FILL1 + SOURCE DIST + PLACED ( 10080 5880 ) FS ;
    - FILLER_1_17 JU_FILL1 + SOURCE DIST + PLACED ( 10560 5880 ) FS ;
    - FILLER_1_18 JU_FILL1 + SOURCE DIST + PLACED ( 11040 5880 ) FS ;
    - FILLER_1_19 JU_FILL1 + SOURCE DIST + PLACED ( 11520 5880 ) FS ;
    - FILLER_1_2 JU_FILL1 + SOURCE DIST + PLACED ( 3360 5880 ) FS ;
    - FILLER_1_20 JU_FILL1 + SOURCE DIST + PLACED ( 12000 5880 ) FS ;
    - FILLER_1_21 JU_FILL1 + SOURCE DIST + PLACED ( 12480 5880 ) FS ;
    - FILLER_1_22 JU_FILL1 + SOURCE DIST + PLACED ( 12960 5880 ) FS ;
    - FILLER_1_23 JU_FILL1 + SOURCE DIST + PLACED ( 13440 5880 ) FS ;
    - FILLER_1_24 JU_FILL1 + SOURCE DIST + PLACED ( 13920 5880 ) FS ;
    - FILLER_1_25 JU_FILL1 + SOURCE DIST + PLACED ( 14400 5880 ) FS ;
    - FILLER_1_26 JU_FILL1 + SOURCE DIST + PLACED ( 14880 5880 ) FS ;
    - FILLER_1_27 JU_FILL1 + SOURCE DIST + PLACED ( 15360 5880 ) FS ;
    - FILLER_1_28 JU_FILL1 + SOURCE DIST + PLACED ( 15840 5880 ) FS ;
    - FILLER_1_29 JU_FILL1 + SOURCE DIST + PLACED ( 16320 5880 ) FS ;
    - FILLER_1_3 JU_FILL1 + SOURCE DIST + PLACED ( 3840 5880 ) FS ;
    - FILLER_1_30 JU_FILL1 + SOURCE DIST + PLACED ( 16800 5880 ) FS ;
    - FILLER_1_31 JU_FILL1 + SOURCE DIST + PLACED ( 17280 5880 ) FS ;
    - FILLER_1_32 JU_FILL1 + SOURCE DIST + PLACED ( 17760 5880 ) FS ;
    - FILLER_1_33 JU_FILL1 + SOURCE DIST + PLACED ( 18240 5880 ) FS ;
    - FILLER_1_34 JU_FILL1 + SOURCE DIST + PLACED ( 18720 5880 ) FS ;
    - FILLER_1_35 JU_FILL1 + SOURCE DIST + PLACED ( 19200 5880 ) FS ;
    - FILLER_1_36 JU_FILL1 + SOURCE DIST + PLACED ( 19680 5880 ) FS ;
    - FILLER_1_37 JU_FILL1 + SOURCE DIST + PLACED ( 20160 5880 ) FS ;
    - FILLER_1_38 JU_FILL1 + SOURCE DIST + PLACED ( 20640 5880 ) FS ;
    - FILLER_1_39 JU_FILL1 + SOURCE DIST + PLACED ( 21120 5880 ) FS ;
    - FILLER_1_4 JU_FILL1 + SOURCE DIST + PLACED ( 4320 5880 ) FS ;
    - FILLER_1_40 JU_FILL1 + SOURCE DIST + PLACED ( 21600 5880 ) FS ;
    - FILLER_1_41 JU_FILL1 + SOURCE DIST + PLACED ( 22080 5880 ) FS ;
    - FILLER_1_5 JU_FILL1 + SOURCE DIST + PLACED ( 4800 5880 ) FS ;
    - FILLER_1_56 JU_FILL1 + SOURCE DIST + PLACED ( 29280 5880 ) FS ;
    - FILLER_1_6 JU_FILL1 + SOURCE DIST + PLACED ( 5280 5880 ) FS ;
    - FILLER_1_61 JU_FILL1 + SOURCE DIST + PLACED ( 31680 5880 ) FS ;
    - FILLER_1_7 JU_FILL1 + SOURCE DIST + PLACED ( 5760 5880 ) FS ;
    - FILLER_1_76 JU_FILL1 + SOURCE DIST + PLACED ( 38880 5880 ) FS ;
    - FILLER_1_77 JU_FILL1 + SOURCE DIST + PLACED ( 39360 5880 ) FS ;
    - FILLER_1_8 JU_FILL1 + SOURCE DIST + PLACED ( 6240 5880 ) FS ;
    - FILLER_1_81 JU_FILL1 + SOURCE DIST + PLACED ( 41280 5880 ) FS ;
    - FILLER_1_82 JU_FILL1 + SOURCE DIST + PLACED ( 41760 5880 ) FS ;
    - FILLER_1_83 JU_FILL1 + SOURCE DIST + PLACED ( 42240 5880 ) FS ;
    - FILLER_1_84 JU_FILL1 + SOURCE DIST + PLACED ( 42720 5880 ) FS ;
    - FILLER_1_85 JU_FILL1 + SOURCE DIST + PLACED ( 43200 5880 ) FS ;
    - FILLER_1_86 JU_FILL1 + SOURCE DIST + PLACED ( 43680 5880 ) FS ;
    - FILLER_1_87 JU_FILL1 + SOURCE DIST + PLACED ( 44160 5880 ) FS ;
    - FILLER_1_88 JU_FILL1 + SOURCE DIST + PLACED ( 44640 5880 ) FS ;
    - FILLER_1_89 JU_FILL1 + SOURCE DIST + PLACED ( 45120 5880 ) FS ;
    - FILLER_1_9 JU_FILL1 + SOURCE DIST + PLACED ( 6720 5880 ) FS ;
    - FILLER_1_90 JU_FILL1 + SOURCE DIST + PLACED ( 45600 5880 ) FS ;
    - FILLER_1_91 JU_FILL1 + SOURCE DIST + PLACED ( 46080 5880 ) FS ;
    - FILLER_1_92 JU_FILL1 + SOURCE DIST + PLACED ( 46560 5880 ) FS ;
    - FILLER_1_93 JU_FILL1 + SOURCE DIST + PLACED ( 47040 5880 ) FS ;
    - FILLER_2_0 JU_FILL1 + SOURCE DIST + PLACED ( 2400 8820 ) N ;
    - FILLER_2_1 JU_FILL1 + SOURCE DIST + PLACED ( 2880 8820 ) N ;
    - FILLER_2_10 JU_FILL1 + SOURCE DIST + PLACED ( 7200 8820 ) N ;
    - FILLER_2_11 JU_FILL1 + SOURCE DIST + PLACED ( 7680 8820 ) N ;
    - FILLER_2_12 JU_FILL1 + SOURCE DIST + PLACED ( 8160 8820 ) N ;
    - FILLER_2_13 JU_FILL1 + SOURCE DIST + PLACED ( 8640 8820 ) N ;
    - FILLER_2_14 JU_FILL1 + SOURCE DIST + PLACED ( 9120 8820 ) N ;
    - FILLER_2_15 JU_FILL1 + SOURCE DIST + PLACED ( 9600 8820 ) N ;
    - FILLER_2_16 JU_FILL1 + SOURCE DIST + PLACED ( 10080 8820 ) N ;
    - FILLER_2_17 JU_FILL1 + SOURCE DIST + PLACED ( 10560 8820 ) N ;
    - FILLER_2_18 JU_FILL1 + SOURCE DIST + PLACED ( 11040 8820 ) N ;
    - FILLER_2_19 JU_FILL1 + SOURCE DIST + PLACED ( 11520 8820 ) N ;
    - FILLER_2_2 JU_FILL1 + SOURCE DIST + PLACED ( 3360 8820 ) N ;
    - FILLER_2_20 JU_FILL1 + SOURCE DIST + PLACED ( 12000 8820 ) N ;
    - FILLER_2_21 JU_FILL1 + SOURCE DIST + PLACED ( 12480 8820 ) N ;
    - FILLER_2_22 JU_FILL1 + SOURCE DIST + PLACED ( 12960 8820 ) N ;
    - FILLER_2_23 JU_FILL1 + SOURCE DIST + PLACED ( 13440 8820 ) N ;
    - FILLER_2_24 JU_FILL1 + SOURCE DIST + PLACED ( 13920 8820 ) N ;
    - FILLER_2_25 JU_FILL1 + SOURCE DIST + PLACED ( 14400 8820 ) N ;
    - FILLER_2_26 JU_FILL1 + SOURCE DIST + PLACED ( 14880 8820 ) N ;
    - FILLER_2_27 JU_FILL1 + SOURCE DIST + PLACED ( 15360 8820 ) N ;
    - FILLER_2_28 JU_FILL1 + SOURCE DIST + PLACED ( 15840 8820 ) N ;
    - FILLER_2_29 JU_FILL1 + SOURCE DIST + PLACED ( 16320 8820 ) N ;
    - FILLER_2_3 JU_FILL1 + SOURCE DIST + PLACED ( 3840 8820 ) N ;
    - FILLER_2_30 JU_FILL1 + SOURCE DIST + PLACED ( 16800 8820 ) N ;
    - FILLER_2_31 JU_FILL1 + SOURCE DIST + PLACED ( 17280 8820 ) N ;
    - FILLER_2_32 JU_FILL1 + SOURCE DIST + PLACED ( 17760 8820 ) N ;
    - FILLER_2_33 JU_FILL1 + SOURCE DIST + PLACED ( 18240 8820 ) N ;
    - FILLER_2_34 JU_FILL1 + SOURCE DIST + PLACED ( 18720 8820 ) N ;
    - FILLER_2_35 JU_FILL1 + SOURCE DIST + PLACED ( 19200 8820 ) N ;
    - FILLER_2_36 JU_FILL1 + SOURCE DIST + PLACED ( 19680 8820 ) N ;
    - FILLER_2_37 JU_FILL1 + SOURCE DIST + PLACED ( 20160 8820 ) N ;
    - FILLER_2_38 JU_FILL1 + SOURCE DIST + PLACED ( 20640 8820 ) N ;
    - FILLER_2_4 JU_FILL1 + SOURCE DIST + PLACED ( 4320 8820 ) N ;
    - FILLER_2_49 JU_FILL1 + SOURCE DIST + PLACED ( 25920 8820 ) N ;
    - FILLER_2_5 JU_FILL1 + SOURCE DIST + PLACED ( 4800 8820 ) N ;
    - FILLER_2_50 JU_FILL1 + SOURCE DIST + PLACED ( 26400 8820 ) N ;
    - FILLER_2_51 JU_FILL1 + SOURCE DIST + PLACED ( 26880 8820 ) N ;
    - FILLER_2_52 JU_FILL1 + SOURCE DIST + PLACED ( 27360 8820 ) N ;
    - FILLER_2_53 JU_FILL1 + SOURCE DIST + PLACED ( 27840 8820 ) N ;
    - FILLER_2_54 JU_FILL1 + SOURCE DIST + PLACED ( 28320 8820 ) N ;
    - FILLER_2_55 JU_FILL1 + SOURCE DIST + PLACED ( 28800 8820 ) N ;
    - FILLER_2_56 JU_FILL1 + SOURCE DIST + PLACED ( 29280 8820 ) N ;
    - FILLER_2_57 JU_FILL1 + SOURCE DIST + PLACED ( 29760 8820 ) N ;
    - FILLER_2_58 JU_FILL1 + SOURCE DIST + PLACED ( 30240 8820 ) N ;
    - FILLER_2_59 JU_FILL1 + SOURCE DIST + PLACED ( 30720 8820 ) N ;
    - FILLER_2_6 JU_FILL1 + SOURCE DIST + PLACED ( 5280 8820 ) N ;
    - FILLER_2_60 JU_FILL1 + SOURCE DIST + PLACED ( 31200 8820 ) N ;
    - FILLER_2_61 JU_FILL1 + SOURCE DIST + PLACED ( 31680 8820 ) N ;
    - FILLER_2_62 JU_FILL1 + SOURCE DIST + PLACED ( 32160 8820 ) N ;
    - FILLER_2_63 JU_FILL1 + SOURCE DIST + PLACED ( 32640 8820 ) N ;
    - FILLER_2_64 JU_FILL1 + SOURCE DIST + PLACED ( 33120 8820 ) N ;
    - FILLER_2_65 JU_FILL1 + SOURCE DIST + PLACED ( 33600 8820 ) N ;
    - FILLER_2_66 JU_FILL1 + SOURCE DIST + PLACED ( 34080 8820 ) N ;
    - FILLER_2_67 JU_FILL1 + SOURCE DIST + PLACED ( 34560 8820 ) N ;
    - FILLER_2_68 JU_FILL1 + SOURCE DIST + PLACED ( 35040 8820 ) N ;
    - FILLER_2_69 JU_FILL1 + SOURCE DIST + PLACED ( 35520 8820 ) N ;
    - FILLER_2_7 JU_FILL1 + SOURCE DIST + PLACED ( 5760 8820 ) N ;
    - FILLER_2_70 JU_FILL1 + SOURCE DIST + PLACED ( 36000 8820 ) N ;
    - FILLER_2_71 JU_FILL1 + SOURCE DIST + PLACED ( 36480 8820 ) N ;
    - FILLER_2_72 JU_FILL1 + SOURCE DIST + PLACED ( 36960 8820 ) N ;
    - FILLER_2_73 JU_FILL1 + SOURCE DIST + PLACED ( 37440 8820 ) N ;
    - FILLER_2_74 JU_FILL1 + SOURCE DIST + PLACED ( 37920 8820 ) N ;
    - FILLER_2_75 JU_FILL1 + SOURCE DIST + PLACED ( 38400 8820 ) N ;
    - FILLER_2_76 JU_FILL1 + SOURCE DIST + PLACED ( 38880 8820 ) N ;
    - FILLER_2_77 JU_FILL1 + SOURCE DIST + PLACED ( 39360 8820 ) N ;
    - FILLER_2_78 JU_FILL1 + SOURCE DIST + PLACED ( 39840 8820 ) N ;
    - FILLER_2_79 JU_FILL1 + SOURCE DIST + PLACED ( 40320 8820 ) N ;
    - FILLER_2_8 JU_FILL1 + SOURCE DIST + PLACED ( 6240 8820 ) N ;
    - FILLER_2_80 JU_FILL1 + SOURCE DIST + PLACED ( 40800 8820 ) N ;
    - FILLER_2_81 JU_FILL1 + SOURCE DIST + PLACED ( 41280 8820 ) N ;
    - FILLER_2_82 JU_FILL1 + SOURCE DIST + PLACED ( 41760 8820 ) N ;
    - FILLER_2_83 JU_FILL1 + SOURCE DIST + PLACED ( 42240 8820 ) N ;
    - FILLER_2_84 JU_FILL1 + SOURCE DIST + PLACED ( 42720 8820 ) N ;
    - FILLER_2_85 JU_FILL1 + SOURCE DIST + PLACED ( 43200 8820 ) N ;
    - FILLER_2_86 JU_FILL1 + SOURCE DIST + PLACED ( 43680 8820 ) N ;
    - FILLER_2_87 JU_FILL1 + SOURCE DIST + PLACED ( 44160 8820 ) N ;
    - FILLER_2_88 JU_FILL1 + SOURCE DIST + PLACED ( 44640 8820 ) N ;
    - FILLER_2_89 JU_FILL1 + SOURCE DIST + PLACED ( 45120 8820 ) N ;
    - FILLER_2_9 JU_FILL1 + SOURCE DIST + PLACED ( 6720 8820 ) N ;
    - FILLER_2_90 JU_FILL1 + SOURCE DIST + PLACED ( 45600 8820 ) N ;
    - FILLER_2_91 JU_FILL1 + SOURCE DIST + PLACED ( 46080 8820 ) N ;
    - FILLER_2_92 JU_FILL1 + SOURCE DIST + PLACED ( 46560 8820 ) N ;
    - FILLER_2_93 JU_FILL1 + SOURCE DIST + PLACED ( 47040 8820 ) N ;
    - FILLER_3_0 JU_FILL1 + SOURCE DIST + PLACED ( 2400 11760 ) FS ;
    - FILLER_3_1 JU_FILL1 + SOURCE DIST + PLACED ( 2880 11760 ) FS ;
    - FILLER_3_15 JU_FILL1 + SOURCE DIST + PLACED ( 9600 11760 ) FS ;
    - FILLER_3_16 JU_FILL1 + SOURCE DIST + PLACED ( 10080 11760 ) FS ;
    - FILLER_3_2 JU_FILL1 + SOURCE DIST + PLACED ( 3360 11760 ) FS ;
    - FILLER_3_20 JU_FILL1 + SOURCE DIST + PLACED ( 12000 11760 ) FS ;
    - FILLER_3_21 JU_FILL1 + SOURCE DIST + PLACED ( 12480 11760 ) FS ;
    - FILLER_3_22 JU_FILL1 + SOURCE DIST + PLACED ( 12960 11760 ) FS ;
    - FILLER_3_26 JU_FILL1 + SOURCE DIST + PLACED ( 14880 11760 ) FS ;
    - FILLER_3_27 JU_FILL1 + SOURCE DIST + PLACED ( 15360 11760 ) FS ;
    - FILLER_3_28 JU_FILL1 + SOURCE DIST + PLACED ( 15840 11760 ) FS ;
    - FILLER_3_3 JU_FILL1 + SOURCE DIST + PLACED ( 3840 11760 ) FS ;
    - FILLER_3_32 JU_FILL1 + SOURCE DIST + PLACED ( 17760 11760 ) FS ;
    - FILLER_3_33 JU_FILL1 + SOURCE DIST + PLACED ( 18240 11760 ) FS ;
    - FILLER_3_37 JU_FILL1 + SOURCE DIST + PLACED ( 20160 11760 ) FS ;
    - FILLER_3_4 JU_FILL1 + SOURCE DIST + PLACED ( 4320 11760 ) FS ;
    - FILLER_3_49 JU_FILL1 + SOURCE DIST + PLACED ( 25920 11760 ) FS ;
    - FILLER_3_5 JU_FILL1 + SOURCE DIST + PLACED ( 4800 11760 ) FS ;
    - FILLER_3_50 JU_FILL1 + SOURCE DIST + PLACED ( 26400 11760 ) FS ;
    - FILLER_3_51 JU_FILL1 + SOURCE DIST + PLACED ( 26880 11760 ) FS ;
    - FILLER_3_52 JU_FILL1 + SOURCE DIST + PLACED ( 27360 11760 ) FS ;
    - FILLER_3_53 JU_FILL1 + SOURCE DIST + PLACED ( 27840 11760 ) FS ;
    - FILLER_3_54 JU_FILL1 + SOURCE DIST + PLACED ( 28320 11760 ) FS ;
    - FILLER_3_55 JU_FILL1 + SOURCE DIST + PLACED ( 28800 11760 ) FS ;
    - FILLER_3_56 JU_FILL1 + SOURCE DIST + PLACED ( 29280 11760 ) FS ;
    - FILLER_3_57 JU_FILL1 + SOURCE DIST + PLACED ( 29760 11760 ) FS ;
    - FILLER_3_58 JU_FILL1 + SOURCE DIST + PLACED ( 30240 11760 ) FS ;
    - FILLER_3_59 JU_FILL1 + SOURCE DIST + PLACED ( 30720 11760 ) FS ;
    - FILLER_3_6 JU_FILL1 + SOURCE DIST + PLACED ( 5280 11760 ) FS ;
    - FILLER_3_60 JU_FILL1 + SOURCE DIST + PLACED ( 31200 11760 ) FS ;
    - FILLER_3_61 JU_FILL1 + SOURCE DIST + PLACED ( 31680 11760 ) FS ;
    - FILLER_3_62 JU_FILL1 + SOURCE DIST + PLACED ( 32160 11760 ) FS ;
    - FILLER_3_63 JU_FILL1 + SOURCE DIST + PLACED ( 32640 11760 ) FS ;
    - FILLER_3_64 JU_FILL1 + SOURCE DIST + PLACED ( 33120 11760 ) FS ;
    - FILLER_3_65 JU_FILL1 + SOURCE DIST + PLACED ( 33600 11760 ) FS ;
    - FILLER_3_66 JU_FILL1 + SOURCE DIST + PLACED ( 34080 11760 ) FS ;
    - FILLER_3_67 JU_FILL1 + SOURCE DIST + PLACED ( 34560 11760 ) FS ;
    - FILLER_3_68 JU_FILL1 + SOURCE DIST + PLACED ( 35040 11760 ) FS ;
    - FILLER_3_69 JU_FILL1 + SOURCE DIST + PLACED ( 35520 11760 ) FS ;
    - FILLER_3_7 JU_FILL1 + SOURCE DIST + PLACED ( 5760 11760 ) FS ;
    - FILLER_3_70 JU_FILL1 + SOURCE DIST + PLACED ( 36000 11760 ) FS ;
    - FILLER_3_71 JU_FILL1 + SOURCE DIST + PLACED ( 36480 11760 ) FS ;
    - FILLER_3_72 JU_FILL1 + SOURCE DIST + PLACED ( 36960 11760 ) FS ;
    - FILLER_3_73 JU_FILL1 + SOURCE DIST + PLACED ( 37440 11760 ) FS ;
    - FILLER_3_74 JU_FILL1 + SOURCE DIST + PLACED ( 37920 11760 ) FS ;
    - FILLER_3_75 JU_FILL1 + SOURCE DIST + PLACED ( 38400 11760 ) FS ;
    - FILLER_3_76 JU_FILL1 + SOURCE DIST + PLACED ( 38880 11760 ) FS ;
    - FILLER_3_77 JU_FILL1 + SOURCE DIST + PLACED ( 39360 11760 ) FS ;
    - FILLER_3_8 JU_FILL1 + SOURCE DIST + PLACED ( 6240 11760 ) FS ;
    - FILLER_3_81 JU_FILL1 + SOURCE DIST + PLACED ( 41280 11760 ) FS ;
    - FILLER_3_82 JU_FILL1 + SOURCE DIST + PLACED ( 41760 11760 ) FS ;
    - FILLER_3_83 JU_FILL1 + SOURCE DIST + PLACED ( 42240 11760 ) FS ;
    - FILLER_3_84 JU_FILL1 + SOURCE DIST + PLACED ( 42720 11760 ) FS ;
    - FILLER_3_85 JU_FILL1 + SOURCE DIST + PLACED ( 43200 11760 ) FS ;
    - FILLER_3_86 JU_FILL1 + SOURCE DIST + PLACED ( 43680 11760 ) FS ;
    - FILLER_3_87 JU_FILL1 + SOURCE DIST + PLACED ( 44160 11760 ) FS ;
    - FILLER_3_88 JU_FILL1 + SOURCE DIST + PLACED ( 44640 11760 ) FS ;
    - FILLER_3_89 JU_FILL1 + SOURCE DIST + PLACED ( 45120 11760 ) FS ;
    - FILLER_3_90 JU_FILL1 + SOURCE DIST + PLACED ( 45600 11760 ) FS ;
    - FILLER_3_91 JU_FILL1 + SOURCE DIST + PLACED ( 46080 11760 ) FS ;
    - FILLER_3_92 JU_FILL1 + SOURCE DIST + PLACED ( 46560 11760 ) FS ;
    - FILLER_3_93 JU_FILL1 + SOURCE DIST + PLACED ( 47040 11760 ) FS ;
    - FILLER_4_0 JU_FILL1 + SOURCE DIST + PLACED ( 2400 14700 ) N ;
    - FILLER_4_17 JU_FILL1 + SOURCE DIST + PLACED ( 10560 14700 ) N ;
    - FILLER_4_18 JU_FILL1 + SOURCE DIST + PLACED ( 11040 14700 ) N ;
    - FILLER_4_23 JU_FILL1 + SOURCE DIST + PLACED ( 13440 14700 ) N ;
    - FILLER_4_28 JU_FILL1 + SOURCE DIST + PLACED ( 15840 14700 ) N ;
    - FILLER_4_29 JU_FILL1 + SOURCE DIST + PLACED ( 16320 14700 ) N ;
    - FILLER_4_38 JU_FILL1 + SOURCE DIST + PLACED ( 20640 14700 ) N ;
    - FILLER_4_45 JU_FILL1 + SOURCE DIST + PLACED ( 24000 14700 ) N ;
    - FILLER_4_46 JU_FILL1 + SOURCE DIST + PLACED ( 24480 14700 ) N ;
    - FILLER_4_47 JU_FILL1 + SOURCE DIST + PLACED ( 24960 14700 ) N ;
    - FILLER_4_48 JU_FILL1 + SOURCE DIST + PLACED ( 25440 14700 ) N ;
    - FILLER_4_49 JU_FILL1 + SOURCE DIST + PLACED ( 25920 14700 ) N ;
    - FILLER_4_50 JU_FILL1 + SOURCE DIST + PLACED ( 26400 14700 ) N ;
    - FILLER_4_51 JU_FILL1 + SOURCE DIST + PLACED ( 26880 14700 ) N ;
    - FILLER_4_52 JU_FILL1 + SOURCE DIST + PLACED ( 27360 14700 ) N ;
    - FILLER_4_53 JU_FILL1 + SOURCE DIST + PLACED ( 27840 14700 ) N ;
    - FILLER_4_54 JU_FILL1 + SOURCE DIST + PLACED ( 28320 14700 ) N ;
    - FILLER_4_55 JU_FILL1 + SOURCE DIST + PLACED ( 28800 14700 ) N ;
    - FILLER_4_56 JU_FILL1 + SOURCE DIST + PLACED ( 29280 14700 ) N ;
    - FILLER_4_57 JU_FILL1 + SOURCE DIST + PLACED ( 29760 14700 ) N ;
    - FILLER_4_58 JU_FILL1 + SOURCE DIST + PLACED ( 30240 14700 ) N ;
    - FILLER_4_59 JU_FILL1 + SOURCE DIST + PLACED ( 30720 14700 ) N ;
    - FILLER_4_60 JU_FILL1 + SOURCE DIST + PLACED ( 31200 14700 ) N ;
    - FILLER_4_61 JU_FILL1 + SOURCE DIST + PLACED ( 31680 14700 ) N ;
    - FILLER_4_62 JU_FILL1 + SOURCE DIST + PLACED ( 32160 14700 ) N ;
    - FILLER_4_63 JU_FILL1 + SOURCE DIST + PLACED ( 32640 14700 ) N ;
    - FILLER_4_64 JU_FILL1 + SOURCE DIST + PLACED ( 33120 14700 ) N ;
    - FILLER_4_65 JU_FILL1 + SOURCE DIST + PLACED ( 33600 14700 ) N ;
    - FILLER_4_66 JU_FILL1 + SOURCE DIST + PLACED ( 34080 14700 ) N ;
    - FILLER_4_67 JU_FILL1 + SOURCE DIST + PLACED ( 34560 14700 ) N ;
    - FILLER_4_68 JU_FILL1 + SOURCE DIST + PLACED ( 35040 14700 ) N ;
    - FILLER_4_69 JU_FILL1 + SOURCE DIST + PLACED ( 35520 14700 ) N ;
    - FILLER_4_70 JU_FILL1 + SOURCE DIST + PLACED ( 36000 14700 ) N ;
    - FILLER_4_71 JU_FILL1 + SOURCE DIST + PLACED ( 36480 14700 ) N ;
    - FILLER_4_72 JU_FILL1 + SOURCE DIST + PLACED ( 36960 14700 ) N ;
    - FILLER_4_73 JU_FILL1 + SOURCE DIST + PLACED ( 37440 14700 ) N ;
    - FILLER_4_74 JU_FILL1 + SOURCE DIST + PLACED ( 37920 14700 ) N ;
    - FILLER_4_75 JU_FILL1 + SOURCE DIST + PLACED ( 38400 14700 ) N ;
    - FILLER_4_76 JU_FILL1 + SOURCE DIST + PLACED ( 38880 14700 ) N ;
    - FILLER_4_77 JU_FILL1 + SOURCE DIST + PLACED ( 39360 14700 ) N ;
    - FILLER_4_78 JU_FILL1 + SOURCE DIST + PLACED ( 39840 14700 ) N ;
    - FILLER_4_79 JU_FILL1 + SOURCE DIST + PLACED ( 40320 14700 ) N ;
    - FILLER_4_80 JU_FILL1 + SOURCE DIST + PLACED ( 40800 14700 ) N ;
    - FILLER_4_81 JU_FILL1 + SOURCE DIST + PLACED ( 41280 14700 ) N ;
    - FILLER_4_82 JU_FILL1 + SOURCE DIST + PLACED ( 41760 14700 ) N ;
    - FILLER_4_83 JU_FILL1 + SOURCE DIST + PLACED ( 42240 14700 ) N ;
    - FILLER_4_84 JU_FILL1 + SOURCE DIST + PLACED ( 42720 14700 ) N ;
    - FILLER_4_85 JU_FILL1 + SOURCE DIST + PLACED ( 43200 14700 ) N ;
    - FILLER_4_86 JU_FILL1 + SOURCE DIST + PLACED ( 43680 14700 ) N ;
    - FILLER_4_87 JU_FILL1 + SOURCE DIST + PLACED ( 44160 14700 ) N ;
    - FILLER_4_88 JU_FILL1 + SOURCE DIST + PLACED ( 44640 14700 ) N ;
    - FILLER_4_89 JU_FILL1 + SOURCE DIST + PLACED ( 45120 14700 ) N ;
    - FILLER_4_90 JU_FILL1 + SOURCE DIST + PLACED ( 45600 14700 ) N ;
    - FILLER_4_91 JU_FILL1 + SOURCE DIST + PLACED ( 46080 14700 ) N ;
    - FILLER_4_92 JU_FILL1 + SOURCE DIST + PLACED ( 46560 14700 ) N ;
    - FILLER_4_93 JU_FILL1 + SOURCE DIST + PLACED ( 47040 14700 ) N ;
    - FILLER_5_0 JU_FILL1 + SOURCE DIST + PLACED ( 2400 17640 ) FS ;
    - FILLER_5_1 JU_FILL1 + SOURCE DIST + PLACED ( 2880 17640 ) FS ;
    - FILLER_5_10 JU_FILL1 + SOURCE DIST + PLACED ( 7200 17640 ) FS ;
    - FILLER_5_11 JU_FILL1 + SOURCE DIST + PLACED ( 7680 17640 ) FS ;
    - FILLER_5_12 JU_FILL1 + SOURCE DIST + PLACED ( 8160 17640 ) FS ;
    - FILLER_5_13 JU_FILL1 + SOURCE DIST + PLACED ( 8640 17640 ) FS ;
    - FILLER_5_14 JU_FILL1 + SOURCE DIST + PLACED ( 9120 17640 ) FS ;
    - FILLER_5_15 JU_FILL1 + SOURCE DIST + PLACED ( 9600 17640 ) FS ;
    - FILLER_5_16 JU_FILL1 + SOURCE DIST + PLACED ( 10080 17640 ) FS ;
    - FILLER_5_17 JU_FILL1 + SOURCE DIST + PLACED ( 10560 17640 ) FS ;
    - FILLER_5_18 JU_FILL1 + SOURCE DIST + PLACED ( 11040 17640 ) FS ;
    - FILLER_5_19 JU_FILL1 + SOURCE DIST + PLACED ( 11520 17640 ) FS ;
    - FILLER_5_2 JU_FILL1 + SOURCE DIST + PLACED ( 3360 17640 ) FS ;
    - FILLER_5_20 JU_FILL1 + SOURCE DIST + PLACED ( 12000 17640 ) FS ;
    - FILLER_5_21 JU_FILL1 + SOURCE DIST + PLACED ( 12480 17640 ) FS ;
    - FILLER_5_22 JU_FILL1 + SOURCE DIST + PLACED ( 12960 17640 ) FS ;
    - FILLER_5_23 JU_FILL1 + SOURCE DIST + PLACED ( 13440 17640 ) FS ;
    - FILLER_5_24 JU_FILL1 + SOURCE DIST + PLACED ( 13920 17640 ) FS ;
    - FILLER_5_25 JU_FILL1 + SOURCE DIST + PLACED ( 14400 17640 ) FS ;
    - FILLER_5_26 JU_FILL1 + SOURCE DIST + PLACED ( 14880 17640 ) FS ;
    - FILLER_5_27 JU_FILL1 + SOURCE DIST + PLACED ( 15360 17640 ) FS ;
    - FILLER_5_28 JU_FILL1 + SOURCE DIST + PLACED ( 15840 17640 ) FS ;
    - FILLER_5_29 JU_FILL1 + SOURCE DIST + PLACED ( 16320 17640 ) FS ;
    - FILLER_5_3 JU_FILL1 + SOURCE DIST + PLACED ( 3840 17640 ) FS ;
    - FILLER_5_30 JU_FILL1 + SOURCE DIST + PLACED ( 16800 17640 ) FS ;
    - FILLER_5_31 JU_FILL1 + SOURCE DIST + PLACED ( 17280 17640 ) FS ;
    - FILLER_5_32 JU_FILL1 + SOURCE DIST + PLACED ( 17760 17640 ) FS ;
    - FILLER_5_33 JU_FILL1 + SOURCE DIST + PLACED ( 18240 17640 ) FS ;
    - FILLER_5_34 JU_FILL1 + SOURCE DIST + PLACED ( 18720 17640 ) FS ;
    - FILLER_5_35 JU_FILL1 + SOURCE DIST + PLACED ( 19200 17640 ) FS ;
    - FILLER_5_36 JU_FILL1 + SOURCE DIST + PLACED ( 19680 17640 ) FS ;
    - FILLER_5_37 JU_FILL1 + SOURCE DIST + PLACED ( 20160 17640 ) FS ;
    - FILLER_5_38 JU_FILL1 + SOURCE DIST + PLACED ( 20640 17640 ) FS ;
    - FILLER_5_4 JU_FILL1 + SOURCE DIST + PLACED ( 4320 17640 ) FS ;
    - FILLER_5_42 JU_FILL1 + SOURCE DIST + PLACED ( 22560 17640 ) FS ;
    - FILLER_5_43 JU_FILL1 + SOURCE DIST + PLACED ( 23040 17640 ) FS ;
    - FILLER_5_44 JU_FILL1 + SOURCE DIST + PLACED ( 23520 17640 ) FS ;
    - FILLER_5_45 JU_FILL1 + SOURCE DIST + PLACED ( 24000 17640 ) FS ;
    - FILLER_5_46 JU_FILL1 + SOURCE DIST + PLACED ( 24480 17640 ) FS ;
    - FILLER_5_47 JU_FILL1 + SOURCE DIST + PLACED ( 24960 17640 ) FS ;
    - FILLER_5_48 JU_FILL1 + SOURCE DIST + PLACED ( 25440 17640 ) FS ;
    - FILLER_5_49 JU_FILL1 + SOURCE DIST + PLACED ( 25920 17640 ) FS ;
    - FILLER_5_5 JU_FILL1 + SOURCE DIST + PLACED ( 4800 17640 ) FS ;
    - FILLER_5_50 JU_FILL1 + SOURCE DIST + PLACED ( 26400 17640 ) FS ;
    - FILLER_5_51 JU_FILL1 + SOURCE DIST + PLACED ( 26880 17640 ) FS ;
    - FILLER_5_52 JU_FILL1 + SOURCE DIST + PLACED ( 27360 17640 ) FS ;
    - FILLER_5_53 JU_FILL1 + SOURCE DIST + PLACED ( 27840 17640 ) FS ;
    - FILLER_5_54 JU_FILL1 + SOURCE DIST + PLACED ( 28320 17640 ) FS ;
    - FILLER_5_55 JU_FILL1 + SOURCE DIST + PLACED ( 28800 17640 ) FS ;
    - FILLER_5_56 JU_FILL1 + SOURCE DIST + PLACED ( 29280 17640 ) FS ;
    - FILLER_5_57 JU_FILL1 + SOURCE DIST + PLACED ( 29760 17640 ) FS ;
    - FILLER_5_58 JU_FILL1 + SOURCE DIST + PLACED ( 30240 17640 ) FS ;
    - FILLER_5_59 JU_FILL1 + SOURCE DIST + PLACED ( 30720 17640 ) FS ;
    - FILLER_5_6 JU_FILL1 + SOURCE DIST + PLACED ( 5280 17640 ) FS ;
    - FILLER_5_60 JU_FILL1 + SOURCE DIST + PLACED ( 31200 17640 ) FS ;
    - FILLER_5_61 JU_FILL1 + SOURCE DIST + PLACED ( 31680 17640 ) FS ;
    - FILLER_5_62 JU_FILL1 + SOURCE DIST + PLACED ( 32160 17640 ) FS ;
    - FILLER_5_63 JU_FILL1 + SOURCE DIST + PLACED ( 32640 17640 ) FS ;
    - FILLER_5_64 JU_FILL1 + SOURCE DIST + PLACED ( 33120 17640 ) FS ;
    - FILLER_5_65 JU_FILL1 + SOURCE DIST + PLACED ( 33600 17640 ) FS ;
    - FILLER_5_66 JU_FILL1 + SOURCE DIST + PLACED ( 34080 17640 ) FS ;
    - FILLER_5_67 JU_FILL1 + SOURCE DIST + PLACED ( 34560 17640 ) FS ;
    - FILLER_5_68 JU_FILL1 + SOURCE DIST + PLACED ( 35040 17640 ) FS ;
    - FILLER_5_69 JU_FILL1 + SOURCE DIST + PLACED ( 35520 17640 ) FS ;
    - FILLER_5_70 JU_FILL1 + SOURCE DIST + PLACED ( 36000 17640 ) FS ;
    - FILLER_5_71 JU_FILL1 + SOURCE DIST + PLACED ( 36480 17640 ) FS ;
    - FILLER_5_72 JU_FILL1 + SOURCE DIST + PLACED ( 36960 17640 ) FS ;
    - FILLER_5_73 JU_FILL1 + SOURCE DIST + PLACED ( 37440 17640 ) FS ;
    - FILLER_5_74 JU_FILL1 + SOURCE DIST + PLACED ( 37920 17640 ) FS ;
    - FILLER_5_75 JU_FILL1 + SOURCE DIST + PLACED ( 38400 17640 ) FS ;
    - FILLER_5_76 JU_FILL1 + SOURCE DIST + PLACED ( 38880 17640 ) FS ;
    - FILLER_5_77 JU_FILL1 + SOURCE DIST + PLACED ( 39360 17640 ) FS ;
    - FILLER_5_81 JU_FILL1 + SOURCE DIST + PLACED ( 41280 17640 ) FS ;
    - FILLER_5_82 JU_FILL1 + SOURCE DIST + PLACED ( 41760 17640 ) FS ;
    - FILLER_5_83 JU_FILL1 + SOURCE DIST + PLACED ( 42240 17640 ) FS ;
    - FILLER_5_84 JU_FILL1 + SOURCE DIST + PLACED ( 42720 17640 ) FS ;
    - FILLER_5_85 JU_FILL1 + SOURCE DIST + PLACED ( 43200 17640 ) FS ;
    - FILLER_5_86 JU_FILL1 + SOURCE DIST + PLACED ( 43680 17640 ) FS ;
    - FILLER_5_87 JU_FILL1 + SOURCE DIST + PLACED ( 44160 17640 ) FS ;
    - FILLER_5_88 JU_FILL1 + SOURCE DIST + PLACED ( 44640 17640 ) FS ;
    - FILLER_5_89 JU_FILL1 + SOURCE DIST + PLACED ( 45120 17640 ) FS ;
    - FILLER_5_90 JU_FILL1 + SOURCE DIST + PLACED ( 45600 17640 ) FS ;
    - FILLER_5_91 JU_FILL1 + SOURCE DIST + PLACED ( 46080 17640 ) FS ;
    - FILLER_5_92 JU_FILL1 + SOURCE DIST + PLACED ( 46560 17640 ) FS ;
    - FILLER_5_93 JU_FILL1 + SOURCE DIST + PLACED ( 47040 17640 ) FS ;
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
END DESIGN
