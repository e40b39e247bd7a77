*SPEF "ieee 1481-1999"
*DESIGN "xtalk_lines"
*DATE "17:25:04 Wednesday December 16, 2026"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a0
*2 a0_in
*3 a0_out
*4 a1
*5 a10
*6 a10_in
*7 a10_out
*8 a11
*9 a11_in
*10 a11_out
*11 a12
*12 a12_in
*13 a12_out
*14 a13
*15 a13_in
*16 a13_out
*17 a14
*18 a14_in
*19 a14_out
*20 a15
*21 a15_in
*22 a15_out
*23 a1_in
*24 a1_out
*25 a2
*26 a2_in
*27 a2_out
*28 a3
*29 a3_in
*30 a3_out
*31 a4
*32 a4_in
*33 a4_out
*34 a5
*35 a5_in
*36 a5_out
*37 a6
*38 a6_in
*39 a6_out
*40 a7
*41 a7_in
*42 a7_out
*43 a8
*44 a8_in
*45 a8_out
*46 a9
*47 a9_in
*48 a9_out
*49 gclk
*50 q_dfrbp
*51 q_dlhq
*52 q_dllrq
*53 q_sdfbbp
*54 q_sdfrbpq
*55 qn_dfrbp
*56 qn_sdfbbp
*57 scd
*58 sce
*59 set_n
*60 v0
*61 v0_in
*62 v1
*63 v10
*64 v10_in
*65 v11
*66 v11_in
*67 v12
*68 v12_in
*69 v13
*70 v13_in
*71 v14
*72 v14_in
*73 v15
*74 v15_in
*75 v1_in
*76 v2
*77 v2_in
*78 v3
*79 v3_in
*80 v4
*81 v4_in
*82 v5
*83 v5_in
*84 v6
*85 v6_in
*86 v7
*87 v7_in
*88 v8
*89 v8_in
*90 v9
*91 v9_in
*92 adrv0
*93 adrv1
*94 adrv10
*95 adrv11
*96 adrv12
*97 adrv13
*98 adrv14
*99 adrv15
*100 adrv2
*101 adrv3
*102 adrv4
*103 adrv5
*104 adrv6
*105 adrv7
*106 adrv8
*107 adrv9
*108 aload0
*109 aload1
*110 aload10
*111 aload11
*112 aload12
*113 aload13
*114 aload14
*115 aload15
*116 aload2
*117 aload3
*118 aload4
*119 aload5
*120 aload6
*121 aload7
*122 aload8
*123 aload9
*124 r_dfrbp
*125 r_dlhq
*126 r_dllrq
*127 r_lgcp
*128 r_sdfbbp
*129 r_sdfrbpq
*130 vdrv0
*131 vdrv1
*132 vdrv10
*133 vdrv11
*134 vdrv12
*135 vdrv13
*136 vdrv14
*137 vdrv15
*138 vdrv2
*139 vdrv3
*140 vdrv4
*141 vdrv5
*142 vdrv6
*143 vdrv7
*144 vdrv8
*145 vdrv9

*PORTS
a0_in I
a0_out O
a10_in I
a10_out O
a11_in I
a11_out O
a12_in I
a12_out O
a13_in I
a13_out O
a14_in I
a14_out O
a15_in I
a15_out O
a1_in I
a1_out O
a2_in I
a2_out O
a3_in I
a3_out O
a4_in I
a4_out O
a5_in I
a5_out O
a6_in I
a6_out O
a7_in I
a7_out O
a8_in I
a8_out O
a9_in I
a9_out O
gclk O
q_dfrbp O
q_dlhq O
q_dllrq O
q_sdfbbp O
q_sdfrbpq O
qn_dfrbp O
qn_sdfbbp O
scd I
sce I
set_n I
v0_in I
v10_in I
v11_in I
v12_in I
v13_in I
v14_in I
v15_in I
v1_in I
v2_in I
v3_in I
v4_in I
v5_in I
v6_in I
v7_in I
v8_in I
v9_in I

*D_NET *1 0.0453039
*CONN
*I *108:A I *D sg13g2_buf_1
*I *92:X O *D sg13g2_buf_4
*CAP
1 *108:A 0
2 *92:X 4.03784e-05
3 *1:14 8.49644e-05
4 *1:10 0.0119213
5 *1:6 0.0118767
6 *1:6 *2:9 0
7 *1:10 *60:8 0.0213805
8 *1:10 *60:12 0
9 *1:14 *24:8 0
*RES
1 *92:X *1:6 20.2992 
2 *1:6 *1:10 151.481 
3 *1:10 *1:14 20.7216 
4 *1:14 *108:A 20 
*END

*D_NET *2 0.00303668
*CONN
*P a0_in I
*I *92:A I *D sg13g2_buf_4
*CAP
1 a0_in 0.00129501
2 *92:A 0
3 *2:9 0.000198053
4 *2:7 0.000223333
5 *2:5 0.00132029
6 *1:6 *2:9 0
*RES
1 a0_in *2:5 13.6928 
2 *2:5 *2:7 0.2728 
3 *2:7 *2:9 1.8568 
4 *2:9 *92:A 20 
*END

*D_NET *3 0.00419385
*CONN
*P a0_out O
*I *108:X O *D sg13g2_buf_1
*CAP
1 a0_out 0.00180398
2 *108:X 4.57803e-05
3 *3:8 0.00184976
4 a0_out a1_out 0
5 a0_out *24:8 0.000414143
6 *3:8 *60:12 8.01799e-05
*RES
1 *108:X *3:8 40.4576 
2 *3:8 a0_out 35.2504 
*END

*D_NET *4 0.0235841
*CONN
*I *109:A I *D sg13g2_buf_1
*I *93:X O *D sg13g2_buf_4
*CAP
1 *109:A 0
2 *93:X 0.0117412
3 *4:12 5.08724e-05
4 *4:8 0.011792
5 *4:8 *23:5 0
*RES
1 *93:X *4:8 171.481 
2 *4:8 *4:12 20.5104 
3 *4:12 *109:A 20 
*END

*D_NET *5 0.063046
*CONN
*I *110:A I *D sg13g2_buf_1
*I *94:X O *D sg13g2_buf_4
*CAP
1 *110:A 0
2 *94:X 0.0314191
3 *5:12 6.35935e-05
4 *5:8 0.0314827
5 *5:8 *6:9 8.07102e-05
6 *5:8 *64:5 0
*RES
1 *94:X *5:8 391.578 
2 *5:8 *5:12 20.6138 
3 *5:12 *110:A 20 
*END

*D_NET *6 0.00742466
*CONN
*P a10_in I
*I *94:A I *D sg13g2_buf_4
*CAP
1 a10_in 0.00154788
2 *94:A 0
3 *6:13 2.45556e-05
4 *6:9 0.00106212
5 *6:7 0.0010641
6 *6:5 0.00157441
7 *6:5 *64:5 0
8 *6:9 *64:5 0.00207088
9 *5:8 *6:9 8.07102e-05
*RES
1 a10_in *6:5 13.7192 
2 *6:5 *6:7 0.2992 
3 *6:7 *6:9 11.7304 
4 *6:9 *6:13 20.1936 
5 *6:13 *94:A 20 
*END

*D_NET *7 0.0162856
*CONN
*P a10_out O
*I *110:X O *D sg13g2_buf_1
*CAP
1 a10_out 0.00808325
2 *110:X 5.953e-05
3 *7:6 0.00814278
4 a10_out a8_out 0
5 a10_out *45:6 0
6 a10_out *46:12 0
7 a10_out *48:6 0
*RES
1 *110:X *7:6 20.6424 
2 *7:6 a10_out 65.0936 
*END

*D_NET *8 0.0928112
*CONN
*I *111:A I *D sg13g2_buf_1
*I *95:X O *D sg13g2_buf_4
*CAP
1 *111:A 0
2 *95:X 3.28229e-05
3 *8:14 6.59082e-05
4 *8:10 0.0234722
5 *8:6 0.0234391
6 *8:10 *65:8 0.0457791
7 *8:10 *66:5 0
8 *8:14 *10:8 2.20968e-05
*RES
1 *95:X *8:6 20.2992 
2 *8:6 *8:10 283.428 
3 *8:10 *8:14 20.5566 
4 *8:14 *111:A 20 
*END

*D_NET *9 0.0058438
*CONN
*P a11_in I
*I *95:A I *D sg13g2_buf_4
*CAP
1 a11_in 0.00285716
2 *95:A 0
3 *9:9 6.47374e-05
4 *9:5 0.0029219
5 *9:5 *66:5 0
*RES
1 a11_in *9:5 25.3616 
2 *9:5 *9:9 20.5104 
3 *9:9 *95:A 20 
*END

*D_NET *10 0.0144108
*CONN
*P a11_out O
*I *111:X O *D sg13g2_buf_1
*CAP
1 a11_out 0.00529737
2 *111:X 3.38424e-05
3 *10:10 0.00532265
4 *10:8 0.00186313
5 *10:6 0.00187169
6 *8:14 *10:8 2.20968e-05
*RES
1 *111:X *10:6 20.3652 
2 *10:6 *10:8 17.5384 
3 *10:8 *10:10 0.2728 
4 *10:10 a11_out 52.5008 
*END

*D_NET *11 0.0472336
*CONN
*I *112:A I *D sg13g2_buf_1
*I *96:X O *D sg13g2_buf_4
*CAP
1 *112:A 0
2 *96:X 0.0235107
3 *11:12 6.57883e-05
4 *11:8 0.0235765
5 *11:8 *12:5 8.07102e-05
6 *11:8 *68:5 0
*RES
1 *96:X *11:8 303.428 
2 *11:8 *11:12 20.616 
3 *11:12 *112:A 20 
*END

*D_NET *12 0.00586149
*CONN
*P a12_in I
*I *96:A I *D sg13g2_buf_4
*CAP
1 a12_in 0.00285486
2 *96:A 0
3 *12:9 3.5529e-05
4 *12:5 0.00289039
5 *12:5 *68:5 0
6 *11:8 *12:5 8.07102e-05
*RES
1 a12_in *12:5 25.3616 
2 *12:5 *12:9 20.2992 
3 *12:9 *96:A 20 
*END

*D_NET *13 0.0191255
*CONN
*P a12_out O
*I *112:X O *D sg13g2_buf_1
*CAP
1 a12_out 0.00126471
2 *112:X 3.38424e-05
3 *13:14 0.00128999
4 *13:12 0.00147046
5 *13:10 0.00147046
6 *13:8 0.00434035
7 *13:6 0.00434891
8 a12_out a13_out 0
9 *13:8 a13_out 0
10 *13:8 *14:14 0
11 *13:8 *16:6 0
12 *13:12 a13_out 0.00490673
*RES
1 *112:X *13:6 20.3652 
2 *13:6 *13:8 34.7248 
3 *13:8 *13:10 0.2728 
4 *13:10 *13:12 19.492 
5 *13:12 *13:14 0.2728 
6 *13:14 a12_out 10.4192 
*END

*D_NET *14 0.0478269
*CONN
*I *113:A I *D sg13g2_buf_1
*I *97:X O *D sg13g2_buf_4
*CAP
1 *113:A 0
2 *97:X 3.79495e-05
3 *14:14 2.02958e-05
4 *14:10 0.0234952
5 *14:6 0.0235128
6 *14:10 *15:5 8.03613e-05
7 *14:10 *70:5 0.000680333
8 *13:8 *14:14 0
*RES
1 *97:X *14:6 20.2992 
2 *14:6 *14:10 283.428 
3 *14:10 *14:14 20.165 
4 *14:14 *113:A 20 
*END

*D_NET *15 0.0058237
*CONN
*P a13_in I
*I *97:A I *D sg13g2_buf_4
*CAP
1 a13_in 0.00284712
2 *97:A 0
3 *15:9 2.45556e-05
4 *15:5 0.00287167
5 *15:5 *70:5 0
6 *14:10 *15:5 8.03613e-05
*RES
1 a13_in *15:5 25.3616 
2 *15:5 *15:9 20.1936 
3 *15:9 *97:A 20 
*END

*D_NET *16 0.0179897
*CONN
*P a13_out O
*I *113:X O *D sg13g2_buf_1
*CAP
1 a13_out 0.00648597
2 *113:X 3.87983e-05
3 *16:8 0.00650269
4 *16:6 5.55156e-05
5 a12_out a13_out 0
6 *13:8 a13_out 0
7 *13:8 *16:6 0
8 *13:12 a13_out 0.00490673
*RES
1 *113:X *16:6 20.2992 
2 *16:6 *16:8 0.1804 
3 *16:8 a13_out 59.3912 
*END

*D_NET *17 0.069881
*CONN
*I *114:A I *D sg13g2_buf_1
*I *98:X O *D sg13g2_buf_4
*CAP
1 *114:A 0
2 *98:X 0.0195537
3 *17:12 5.55807e-05
4 *17:8 0.0196093
5 *17:8 *18:5 8.17695e-05
6 *17:8 *71:8 0.0305806
7 *17:8 *73:10 0
*RES
1 *98:X *17:8 215.344 
2 *17:8 *17:12 20.4818 
3 *17:12 *114:A 20 
*END

*D_NET *18 0.00581342
*CONN
*P a14_in I
*I *98:A I *D sg13g2_buf_4
*CAP
1 a14_in 0.00286583
2 *98:A 0
3 *18:5 0.00286583
4 *18:5 *72:5 0
5 *17:8 *18:5 8.17695e-05
*RES
1 a14_in *18:5 25.3616 
2 *18:5 *98:A 40 
*END

*D_NET *19 0.0206635
*CONN
*P a14_out O
*I *114:X O *D sg13g2_buf_1
*CAP
1 a14_out 0.000203049
2 *114:X 2.52799e-05
3 *19:12 0.000269469
4 *19:8 0.0040836
5 *19:6 0.00404247
6 a14_out a15_out 0
7 a14_out *22:12 0
8 *19:8 *20:12 0
9 *19:8 *22:12 0.0120396
*RES
1 *114:X *19:6 20.2728 
2 *19:6 *19:8 52.6768 
3 *19:8 *19:12 20.6424 
4 *19:12 a14_out 21.9448 
*END

*D_NET *20 0.0315366
*CONN
*I *115:A I *D sg13g2_buf_1
*I *99:X O *D sg13g2_buf_4
*CAP
1 *115:A 0
2 *99:X 0.0157152
3 *20:12 5.30467e-05
4 *20:8 0.0157683
5 *20:8 *74:5 0
6 *19:8 *20:12 0
*RES
1 *99:X *20:8 215.344 
2 *20:8 *20:12 20.4598 
3 *20:12 *115:A 20 
*END

*D_NET *21 0.00577753
*CONN
*P a15_in I
*I *99:A I *D sg13g2_buf_4
*CAP
1 a15_in 0.00285593
2 *99:A 0
3 *21:9 3.28379e-05
4 *21:5 0.00288876
5 *21:5 *74:5 0
*RES
1 a15_in *21:5 25.3616 
2 *21:5 *21:9 20.2992 
3 *21:9 *99:A 20 
*END

*D_NET *22 0.0196471
*CONN
*P a15_out O
*I *115:X O *D sg13g2_buf_1
*CAP
1 a15_out 3.37232e-05
2 *115:X 5.02309e-05
3 *22:14 7.61282e-05
4 *22:12 0.00371983
5 *22:8 0.00372765
6 a14_out a15_out 0
7 a14_out *22:12 0
8 *19:8 *22:12 0.0120396
*RES
1 *115:X *22:8 40.4576 
2 *22:8 *22:12 69.5088 
3 *22:12 *22:14 0.4576 
4 *22:14 a15_out 0.2552 
*END

*D_NET *23 0.00456458
*CONN
*P a1_in I
*I *93:A I *D sg13g2_buf_4
*CAP
1 a1_in 0.00228229
2 *93:A 0
3 *23:5 0.00228229
4 *4:8 *23:5 0
*RES
1 a1_in *23:5 25.3616 
2 *23:5 *93:A 40 
*END

*D_NET *24 0.00517502
*CONN
*P a1_out O
*I *109:X O *D sg13g2_buf_1
*CAP
1 a1_out 0.00168548
2 *109:X 2.52799e-05
3 *24:10 0.00171076
4 *24:8 0.000669679
5 *24:6 0.000669679
6 a0_out a1_out 0
7 a0_out *24:8 0.000414143
8 *1:14 *24:8 0
*RES
1 *109:X *24:6 20.2728 
2 *24:6 *24:8 6.5032 
3 *24:8 *24:10 0.2728 
4 *24:10 a1_out 13.6928 
*END

*D_NET *25 0.0790008
*CONN
*I *116:A I *D sg13g2_buf_1
*I *100:X O *D sg13g2_buf_4
*CAP
1 *116:A 0
2 *100:X 3.77612e-05
3 *25:18 2.72945e-05
4 *25:16 5.25744e-05
5 *25:14 9.3765e-05
6 *25:10 0.0201918
7 *25:6 0.0201611
8 *25:10 *26:5 0
9 *25:10 *76:8 0.0383351
10 *25:14 *33:10 0
11 *25:18 *33:10 0.000101288
*RES
1 *100:X *25:6 20.2992 
2 *25:6 *25:10 239.261 
3 *25:10 *25:14 20.5104 
4 *25:14 *25:16 0.2728 
5 *25:16 *25:18 0.4026 
6 *25:18 *116:A 20 
*END

*D_NET *26 0.00578258
*CONN
*P a2_in I
*I *100:A I *D sg13g2_buf_4
*CAP
1 a2_in 0.00286735
2 *100:A 0
3 *26:9 2.39392e-05
4 *26:5 0.00289129
5 *26:5 *77:5 0
6 *25:10 *26:5 0
*RES
1 a2_in *26:5 25.3616 
2 *26:5 *26:9 20.1936 
3 *26:9 *100:A 20 
*END

*D_NET *27 0.0087766
*CONN
*P a2_out O
*I *116:X O *D sg13g2_buf_1
*CAP
1 a2_out 0.00169331
2 *116:X 0.00115544
3 *27:10 0.00176436
4 *27:6 0.0012265
5 a2_out a4_out 0
6 a2_out *33:10 4.20232e-05
7 *27:6 a3_out 0.00289276
8 *27:6 a4_out 2.20968e-06
9 *27:6 *33:10 0
*RES
1 *116:X *27:6 31.4928 
2 *27:6 *27:10 20.6424 
3 *27:10 a2_out 33.772 
*END

*D_NET *28 0.0400497
*CONN
*I *117:A I *D sg13g2_buf_1
*I *101:X O *D sg13g2_buf_4
*CAP
1 *117:A 0
2 *101:X 3.94653e-05
3 *28:14 1.70841e-05
4 *28:10 0.0195809
5 *28:6 0.0196032
6 *28:10 *29:5 8.00835e-05
7 *28:10 *79:5 0.000680333
8 *28:14 *33:10 4.8613e-05
*RES
1 *101:X *28:6 20.2992 
2 *28:6 *28:10 239.446 
3 *28:10 *28:14 20.1936 
4 *28:14 *117:A 20 
*END

*D_NET *29 0.00585433
*CONN
*P a3_in I
*I *101:A I *D sg13g2_buf_4
*CAP
1 a3_in 0.00284766
2 *101:A 0
3 *29:9 3.94653e-05
4 *29:5 0.00288712
5 *29:5 *79:5 0
6 *28:10 *29:5 8.00835e-05
*RES
1 a3_in *29:5 25.3616 
2 *29:5 *29:9 20.2992 
3 *29:9 *101:A 20 
*END

*D_NET *30 0.00915843
*CONN
*P a3_out O
*I *117:X O *D sg13g2_buf_1
*CAP
1 a3_out 0.00310756
2 *117:X 2.52799e-05
3 *30:6 0.00313284
4 a3_out a4_out 0
5 a3_out *33:10 0
6 *27:6 a3_out 0.00289276
*RES
1 *117:X *30:6 20.2728 
2 *30:6 a3_out 30.0344 
*END

*D_NET *31 0.039469
*CONN
*I *118:A I *D sg13g2_buf_1
*I *102:X O *D sg13g2_buf_4
*CAP
1 *118:A 0
2 *102:X 0.0196281
3 *31:12 6.60705e-05
4 *31:8 0.0196941
5 *31:8 *32:9 8.07102e-05
6 *31:8 *81:5 0
*RES
1 *102:X *31:8 259.446 
2 *31:8 *31:12 20.616 
3 *31:12 *118:A 20 
*END

*D_NET *32 0.00745145
*CONN
*P a4_in I
*I *102:A I *D sg13g2_buf_4
*CAP
1 a4_in 0.00154788
2 *102:A 0
3 *32:13 3.79495e-05
4 *32:9 0.00107551
5 *32:7 0.0010641
6 *32:5 0.00157441
7 *32:5 *81:5 0
8 *32:9 *81:5 0.00207088
9 *31:8 *32:9 8.07102e-05
*RES
1 a4_in *32:5 13.7192 
2 *32:5 *32:7 0.2992 
3 *32:7 *32:9 11.7304 
4 *32:9 *32:13 20.2992 
5 *32:13 *102:A 20 
*END

*D_NET *33 0.00962226
*CONN
*P a4_out O
*I *118:X O *D sg13g2_buf_1
*CAP
1 a4_out 0.00207478
2 *118:X 0.000218012
3 *33:12 0.00210006
4 *33:10 0.00236015
5 *33:8 0.00239599
6 *33:6 0.000279133
7 a2_out a4_out 0
8 a2_out *33:10 4.20232e-05
9 a3_out a4_out 0
10 a3_out *33:10 0
11 *25:14 *33:10 0
12 *25:18 *33:10 0.000101288
13 *27:6 a4_out 2.20968e-06
14 *27:6 *33:10 0
15 *28:14 *33:10 4.8613e-05
*RES
1 *118:X *33:6 22.0944 
2 *33:6 *33:8 0.4576 
3 *33:8 *33:10 19.492 
4 *33:10 *33:12 0.2728 
5 *33:12 a4_out 13.6928 
*END

*D_NET *34 0.10258
*CONN
*I *119:A I *D sg13g2_buf_1
*I *103:X O *D sg13g2_buf_4
*CAP
1 *119:A 0
2 *103:X 3.54725e-05
3 *34:14 7.18104e-05
4 *34:10 0.0512547
5 *34:6 0.0512183
6 *34:10 *82:8 0
7 *34:10 *83:5 0
*RES
1 *103:X *34:6 20.2992 
2 *34:6 *34:10 459.358 
3 *34:10 *34:14 20.6094 
4 *34:14 *119:A 20 
*END

*D_NET *35 0.00580188
*CONN
*P a5_in I
*I *103:A I *D sg13g2_buf_4
*CAP
1 a5_in 0.00285593
2 *103:A 0
3 *35:9 4.50141e-05
4 *35:5 0.00290094
5 *35:5 *83:5 0
*RES
1 a5_in *35:5 25.3616 
2 *35:5 *35:9 20.4048 
3 *35:9 *103:A 20 
*END

*D_NET *36 0.0105932
*CONN
*P a5_out O
*I *119:X O *D sg13g2_buf_1
*CAP
1 a5_out 0.00493734
2 *119:X 0.00493734
3 a5_out q_dfrbp 0
4 a5_out *55:8 0
5 a5_out *82:8 0.000718487
6 a5_out *84:12 0
*RES
1 *119:X a5_out 85.4124 
*END

*D_NET *37 0.0786706
*CONN
*I *120:A I *D sg13g2_buf_1
*I *104:X O *D sg13g2_buf_4
*CAP
1 *120:A 0
2 *104:X 0.0392239
3 *37:12 7.10639e-05
4 *37:8 0.0392949
5 *37:8 *38:5 8.07102e-05
6 *37:8 *85:5 0
*RES
1 *104:X *37:8 479.358 
2 *37:8 *37:12 20.7216 
3 *37:12 *120:A 20 
*END

*D_NET *38 0.00585367
*CONN
*P a6_in I
*I *104:A I *D sg13g2_buf_4
*CAP
1 a6_in 0.00285486
2 *104:A 0
3 *38:9 3.16202e-05
4 *38:5 0.00288648
5 *38:5 *85:5 0
6 *37:8 *38:5 8.07102e-05
*RES
1 a6_in *38:5 25.3616 
2 *38:5 *38:9 20.2992 
3 *38:9 *104:A 20 
*END

*D_NET *39 0.00831488
*CONN
*P a6_out O
*I *120:X O *D sg13g2_buf_1
*CAP
1 a6_out 1.01468e-05
2 *120:X 0.00406931
3 *39:14 3.47075e-05
4 *39:12 3.66158e-05
5 *39:10 5.34226e-05
6 *39:8 0.00411068
*RES
1 *120:X *39:8 85.4564 
2 *39:8 *39:10 0.5104 
3 *39:10 *39:12 0.2728 
4 *39:12 *39:14 0.2992 
5 *39:14 a6_out 0.2288 
*END

*D_NET *40 0.078855
*CONN
*I *121:A I *D sg13g2_buf_1
*I *105:X O *D sg13g2_buf_4
*CAP
1 *121:A 0
2 *105:X 0.0390274
3 *40:12 5.51005e-05
4 *40:8 0.0390825
5 *40:8 *87:5 0.00068993
*RES
1 *105:X *40:8 479.358 
2 *40:8 *40:12 20.5104 
3 *40:12 *121:A 20 
*END

*D_NET *41 0.00573225
*CONN
*P a7_in I
*I *105:A I *D sg13g2_buf_4
*CAP
1 a7_in 0.00286612
2 *105:A 0
3 *41:5 0.00286612
4 *41:5 *87:5 0
*RES
1 a7_in *41:5 25.3616 
2 *41:5 *105:A 40 
*END

*D_NET *42 0.00828687
*CONN
*P a7_out O
*I *121:X O *D sg13g2_buf_1
*CAP
1 a7_out 1.01468e-05
2 *121:X 0.00405531
3 *42:14 3.47075e-05
4 *42:12 3.66158e-05
5 *42:10 5.34226e-05
6 *42:8 0.00409667
*RES
1 *121:X *42:8 85.4564 
2 *42:8 *42:10 0.5104 
3 *42:10 *42:12 0.2728 
4 *42:12 *42:14 0.2992 
5 *42:14 a7_out 0.2288 
*END

*D_NET *43 0.125466
*CONN
*I *122:A I *D sg13g2_buf_1
*I *106:X O *D sg13g2_buf_4
*CAP
1 *122:A 0
2 *106:X 0.0320242
3 *43:12 7.35293e-05
4 *43:8 0.0320978
5 *43:8 *47:5 0
6 *43:8 *58:9 0
7 *43:8 *58:28 0
8 *43:8 *63:12 0.0612708
9 *43:8 *89:5 0
10 *43:8 *91:5 0
*RES
1 *106:X *43:8 391.578 
2 *43:8 *43:12 20.5104 
3 *43:12 *122:A 20 
*END

*D_NET *44 0.00623133
*CONN
*P a8_in I
*I *106:A I *D sg13g2_buf_4
*CAP
1 a8_in 0.00285716
2 *106:A 0
3 *44:9 0.000194272
4 *44:5 0.00305144
5 *44:5 *89:5 0
6 *44:9 *47:9 0.000128461
*RES
1 a8_in *44:5 25.3616 
2 *44:5 *44:9 21.7776 
3 *44:9 *106:A 20 
*END

*D_NET *45 0.0173426
*CONN
*P a8_out O
*I *122:X O *D sg13g2_buf_1
*CAP
1 a8_out 0.00806572
2 *122:X 0.000233754
3 *45:8 0.008091
4 *45:6 0.000259034
5 a8_out a9_out 0
6 *45:6 a9_out 0.000693127
7 a10_out a8_out 0
8 a10_out *45:6 0
*RES
1 *122:X *45:6 22.7544 
2 *45:6 *45:8 0.2728 
3 *45:8 a8_out 52.5008 
*END

*D_NET *46 0.0628584
*CONN
*I *123:A I *D sg13g2_buf_1
*I *107:X O *D sg13g2_buf_4
*CAP
1 *123:A 0
2 *107:X 0.0313759
3 *46:12 5.33307e-05
4 *46:8 0.0314292
5 *46:8 *58:28 0
6 a10_out *46:12 0
*RES
1 *107:X *46:8 391.578 
2 *46:8 *46:12 20.5104 
3 *46:12 *123:A 20 
*END

*D_NET *47 0.00703547
*CONN
*P a9_in I
*I *107:A I *D sg13g2_buf_4
*CAP
1 a9_in 0.00283606
2 *107:A 0
3 *47:11 2.52799e-05
4 *47:9 0.000617441
5 *47:5 0.00342822
6 *47:5 *91:5 0
7 *43:8 *47:5 0
8 *44:9 *47:9 0.000128461
*RES
1 a9_in *47:5 25.1768 
2 *47:5 *47:9 25.7904 
3 *47:9 *47:11 0.2728 
4 *47:11 *107:A 20 
*END

*D_NET *48 0.015687
*CONN
*P a9_out O
*I *123:X O *D sg13g2_buf_1
*CAP
1 a9_out 0.00690799
2 *123:X 0.000563647
3 *48:8 0.00693327
4 *48:6 0.000588927
5 a10_out *48:6 0
6 a8_out a9_out 0
7 *45:6 a9_out 0.000693127
*RES
1 *123:X *48:6 24.7344 
2 *48:6 *48:8 0.2728 
3 *48:8 a9_out 55.3784 
*END

*D_NET *49 0.0110037
*CONN
*P gclk O
*I *127:GCLK O *D sg13g2_lgcp_1
*CAP
1 gclk 0.00550184
2 *127:GCLK 0.00550184
*RES
1 *127:GCLK gclk 74.956 
*END

*D_NET *50 0.010299
*CONN
*P q_dfrbp O
*I *124:Q O *D sg13g2_dfrbp_2
*CAP
1 q_dfrbp 0.00468023
2 *124:Q 3.79495e-05
3 *50:6 0.00471818
4 q_dfrbp qn_dfrbp 0
5 q_dfrbp *55:8 0.000862593
6 a5_out q_dfrbp 0
*RES
1 *124:Q *50:6 20.2992 
2 *50:6 q_dfrbp 55.5256 
*END

*D_NET *51 0.00297163
*CONN
*P q_dlhq O
*I *125:Q O *D sg13g2_dlhq_1
*CAP
1 q_dlhq 0.00129702
2 *125:Q 0.000163516
3 *51:8 0.0013223
4 *51:6 0.000188796
*RES
1 *125:Q *51:6 21.6456 
2 *51:6 *51:8 0.2728 
3 *51:8 q_dlhq 13.6928 
*END

*D_NET *52 0.00506323
*CONN
*P q_dllrq O
*I *126:Q O *D sg13g2_dllrq_1
*CAP
1 q_dllrq 0.00129501
2 *126:Q 3.38424e-05
3 *52:10 0.00132029
4 *52:8 0.00120277
5 *52:6 0.00121133
*RES
1 *126:Q *52:6 20.3652 
2 *52:6 *52:8 11.572 
3 *52:8 *52:10 0.2728 
4 *52:10 q_dllrq 13.6928 
*END

*D_NET *53 0.0281755
*CONN
*P q_sdfbbp O
*I *128:Q O *D sg13g2_sdfbbp_1
*CAP
1 q_sdfbbp 1.18245e-05
2 *128:Q 0.000110475
3 *53:16 3.6984e-05
4 *53:14 3.30347e-05
5 *53:12 4.62028e-05
6 *53:10 0.00530466
7 *53:8 0.00532865
8 *53:6 0.000172793
9 *53:10 qn_sdfbbp 0.0171309
*RES
1 *128:Q *53:6 20.9856 
2 *53:6 *53:8 0.6424 
3 *53:8 *53:10 68.6752 
4 *53:10 *53:12 0.4576 
5 *53:12 *53:14 0.2992 
6 *53:14 *53:16 0.2728 
7 *53:16 q_sdfbbp 0.2552 
*END

*D_NET *54 0.011212
*CONN
*P q_sdfrbpq O
*I *129:Q O *D sg13g2_sdfrbpq_1
*CAP
1 q_sdfrbpq 0.00529938
2 *129:Q 0.000281365
3 *54:8 0.00532466
4 *54:6 0.000306645
*RES
1 *129:Q *54:6 22.7544 
2 *54:6 *54:8 0.2728 
3 *54:8 q_sdfrbpq 52.5008 
*END

*D_NET *55 0.00889645
*CONN
*P qn_dfrbp O
*I *124:Q_N O *D sg13g2_dfrbp_2
*CAP
1 qn_dfrbp 0.00344238
2 *124:Q_N 0.000548011
3 *55:10 0.00346892
4 *55:8 0.000574549
5 a5_out *55:8 0
6 q_dfrbp qn_dfrbp 0
7 q_dfrbp *55:8 0.000862593
*RES
1 *124:Q_N *55:8 46.0016 
2 *55:8 *55:10 0.2992 
3 *55:10 qn_dfrbp 30.7208 
*END

*D_NET *56 0.0278381
*CONN
*P qn_sdfbbp O
*I *128:Q_N O *D sg13g2_sdfbbp_1
*CAP
1 qn_sdfbbp 0.00535363
2 *128:Q_N 0.00535363
3 qn_sdfbbp *59:5 0
4 *53:10 qn_sdfbbp 0.0171309
*RES
1 *128:Q_N qn_sdfbbp 89.5288 
*END

*D_NET *57 0.0492274
*CONN
*P scd I
*I *129:SCD I *D sg13g2_sdfrbpq_1
*I *128:SCD I *D sg13g2_sdfbbp_1
*CAP
1 scd 0.00703429
2 *129:SCD 0
3 *128:SCD 0
4 *57:26 1.64634e-05
5 *57:22 0.00758479
6 *57:15 3.38424e-05
7 *57:13 0.00177965
8 *57:9 0.00210223
9 *57:7 0.00792475
10 *57:5 0.00703429
11 *57:5 *58:5 0
12 *57:9 *90:12 0.000699488
13 *57:13 *58:32 0
14 *57:22 *90:12 0.0150176
*RES
1 scd *57:5 55.1672 
2 *57:5 *57:7 20 
3 *57:7 *57:9 3.9688 
4 *57:9 *57:13 35.2944 
5 *57:13 *57:15 0.3652 
6 *57:15 *128:SCD 20 
7 *57:7 *57:22 85.096 
8 *57:22 *57:26 20.1298 
9 *57:26 *129:SCD 20 
*END

*D_NET *58 0.035338
*CONN
*P sce I
*I *128:SCE I *D sg13g2_sdfbbp_1
*I *129:SCE I *D sg13g2_sdfrbpq_1
*CAP
1 sce 0.00722426
2 *128:SCE 0
3 *129:SCE 0
4 *58:32 0.00144841
5 *58:28 0.00179719
6 *58:24 0.00048785
7 *58:17 9.35051e-05
8 *58:15 0.000108999
9 *58:13 7.65831e-05
10 *58:9 0.0083995
11 *58:5 0.0157017
12 *58:9 *63:12 0
13 *43:8 *58:9 0
14 *43:8 *58:28 0
15 *46:8 *58:28 0
16 *57:5 *58:5 0
17 *57:13 *58:32 0
*RES
1 sce *58:5 56.6456 
2 *58:5 *58:9 104.172 
3 *58:9 *58:13 20.5104 
4 *58:13 *58:15 0.1672 
5 *58:15 *58:17 0.8272 
6 *58:17 *129:SCE 20 
7 *58:5 *58:24 1.3552 
8 *58:24 *58:28 23.784 
9 *58:28 *58:32 32.5488 
10 *58:32 *128:SCE 20 
*END

*D_NET *59 0.0143997
*CONN
*P set_n I
*I *128:SET_B I *D sg13g2_sdfbbp_1
*CAP
1 set_n 0.000713571
2 *128:SET_B 0
3 *59:13 0.00638725
4 *59:9 0.00648626
5 *59:5 0.000812583
6 *59:13 *67:18 0
7 qn_sdfbbp *59:5 0
*RES
1 set_n *59:5 7.6472 
2 *59:5 *59:9 21.012 
3 *59:9 *59:13 82.8144 
4 *59:13 *128:SET_B 20 
*END

*D_NET *60 0.0643637
*CONN
*I *125:GATE I *D sg13g2_dlhq_1
*I *130:Y O *D sg13g2_inv_1
*CAP
1 *125:GATE 0
2 *130:Y 0.0109044
3 *60:16 2.11157e-05
4 *60:12 0.00162338
5 *60:10 0.00162974
6 *60:8 0.0109318
7 *60:8 *62:12 0.0177926
8 *60:8 *62:16 0
9 *60:12 *62:16 0
10 *1:10 *60:8 0.0213805
11 *1:10 *60:12 0
12 *3:8 *60:12 8.01799e-05
*RES
1 *130:Y *60:8 161.132 
2 *60:8 *60:10 0.2992 
3 *60:10 *60:12 13.508 
4 *60:12 *60:16 20.1826 
5 *60:16 *125:GATE 20 
*END

*D_NET *61 0.00387564
*CONN
*P v0_in I
*I *130:A I *D sg13g2_inv_1
*CAP
1 v0_in 0.00178389
2 *130:A 0
3 *61:9 0.000121511
4 *61:7 0.000153927
5 *61:5 0.00181631
6 *61:5 *75:5 0
7 *61:5 *75:9 0
8 *61:9 *75:9 0
*RES
1 v0_in *61:5 14.6168 
2 *61:5 *61:7 0.3498 
3 *61:7 *61:9 0.9878 
4 *61:9 *130:A 20 
*END

*D_NET *62 0.0442184
*CONN
*I *125:D I *D sg13g2_dlhq_1
*I *131:Y O *D sg13g2_inv_1
*CAP
1 *125:D 0
2 *131:Y 4.27813e-05
3 *62:20 3.4642e-05
4 *62:16 0.00322165
5 *62:14 0.00323216
6 *62:12 0.00898868
7 *62:8 0.00931019
8 *62:6 0.000409454
9 *62:6 *75:11 4.76924e-05
10 *62:8 *75:9 0.00113858
11 *62:8 *75:13 0
12 *60:8 *62:12 0.0177926
13 *60:8 *62:16 0
14 *60:12 *62:16 0
*RES
1 *131:Y *62:6 20.4576 
2 *62:6 *62:8 4.7344 
3 *62:8 *62:12 120.804 
4 *62:12 *62:14 0.5104 
5 *62:14 *62:16 30.7648 
6 *62:16 *62:20 20.2992 
7 *62:20 *125:D 20 
*END

*D_NET *63 0.189232
*CONN
*I *129:RESET_B I *D sg13g2_sdfrbpq_1
*I *132:Y O *D sg13g2_inv_1
*CAP
1 *129:RESET_B 0
2 *132:Y 4.2405e-05
3 *63:16 4.22822e-05
4 *63:12 0.0314407
5 *63:8 0.0322625
6 *63:6 0.000906403
7 *63:8 *90:8 0.00108483
8 *63:8 *91:13 0
9 *63:12 *88:8 0.0621822
10 *63:12 *90:12 0
11 *43:8 *63:12 0.0612708
12 *58:9 *63:12 0
*RES
1 *132:Y *63:6 20.4576 
2 *63:6 *63:8 9.3808 
3 *63:8 *63:12 374.534 
4 *63:12 *63:16 20.352 
5 *63:16 *129:RESET_B 20 
*END

*D_NET *64 0.00803673
*CONN
*P v10_in I
*I *132:A I *D sg13g2_inv_1
*CAP
1 v10_in 0.00296587
2 *132:A 0
3 *64:9 1.70534e-05
4 *64:5 0.00298293
5 *5:8 *64:5 0
6 *6:5 *64:5 0
7 *6:9 *64:5 0.00207088
*RES
1 v10_in *64:5 28.765 
2 *64:5 *64:9 20.1386 
3 *64:9 *132:A 20 
*END

*D_NET *65 0.105957
*CONN
*I *128:D I *D sg13g2_sdfbbp_1
*I *133:Y O *D sg13g2_inv_1
*CAP
1 *128:D 5.91551e-05
2 *133:Y 0.0293055
3 *65:8 0.0293647
4 *128:D *67:18 0
5 *65:8 *67:10 0
6 *65:8 *67:14 0.00144807
7 *8:10 *65:8 0.0457791
*RES
1 *133:Y *65:8 304.537 
2 *65:8 *128:D 20.4664 
*END

*D_NET *66 0.00639599
*CONN
*P v11_in I
*I *133:A I *D sg13g2_inv_1
*CAP
1 v11_in 0.003198
2 *133:A 0
3 *66:5 0.003198
4 *8:10 *66:5 0
5 *9:5 *66:5 0
*RES
1 v11_in *66:5 28.765 
2 *66:5 *133:A 40 
*END

*D_NET *67 0.107788
*CONN
*I *128:CLK I *D sg13g2_sdfbbp_1
*I *134:Y O *D sg13g2_inv_1
*CAP
1 *128:CLK 0
2 *134:Y 0.000354976
3 *67:18 3.18921e-05
4 *67:14 0.00106299
5 *67:12 0.00105764
6 *67:10 0.028597
7 *67:6 0.0289255
8 *67:6 *69:8 0.00108509
9 *67:10 *69:12 0.0452253
10 *67:14 *69:12 0
11 *128:D *67:18 0
12 *59:13 *67:18 0
13 *65:8 *67:10 0
14 *65:8 *67:14 0.00144807
*RES
1 *134:Y *67:6 24.5232 
2 *67:6 *67:10 276.406 
3 *67:10 *67:12 0.2992 
4 *67:12 *67:14 9.1432 
5 *67:14 *67:18 20.2992 
6 *67:18 *128:CLK 20 
*END

*D_NET *68 0.00645797
*CONN
*P v12_in I
*I *134:A I *D sg13g2_inv_1
*CAP
1 v12_in 0.00319385
2 *134:A 0
3 *68:9 3.51379e-05
4 *68:5 0.00322898
5 *68:9 *69:8 0
6 *11:8 *68:5 0
7 *12:5 *68:5 0
*RES
1 v12_in *68:5 28.765 
2 *68:5 *68:9 20.297 
3 *68:9 *134:A 20 
*END

*D_NET *69 0.0963827
*CONN
*I *128:RESET_B I *D sg13g2_sdfbbp_1
*I *135:Y O *D sg13g2_inv_1
*CAP
1 *128:RESET_B 0
2 *135:Y 2.52799e-05
3 *69:16 2.45556e-05
4 *69:12 0.0241528
5 *69:8 0.0249863
6 *69:6 0.000883297
7 *67:6 *69:8 0.00108509
8 *67:10 *69:12 0.0452253
9 *67:14 *69:12 0
10 *68:9 *69:8 0
*RES
1 *135:Y *69:6 20.2728 
2 *69:6 *69:8 9.3808 
3 *69:8 *69:12 289.526 
4 *69:12 *69:16 20.1936 
5 *69:16 *128:RESET_B 20 
*END

*D_NET *70 0.00707566
*CONN
*P v13_in I
*I *135:A I *D sg13g2_inv_1
*CAP
1 v13_in 0.00315384
2 *135:A 0
3 *70:9 4.38262e-05
4 *70:5 0.00319766
5 *14:10 *70:5 0.000680333
6 *15:5 *70:5 0
*RES
1 v13_in *70:5 28.765 
2 *70:5 *70:9 20.3498 
3 *70:9 *135:A 20 
*END

*D_NET *71 0.0618343
*CONN
*I *127:GATE I *D sg13g2_lgcp_1
*I *136:Y O *D sg13g2_inv_1
*CAP
1 *127:GATE 0
2 *136:Y 0.015548
3 *71:12 7.88816e-05
4 *71:8 0.0156268
5 *71:8 *73:10 0
6 *17:8 *71:8 0.0305806
*RES
1 *136:Y *71:8 216.202 
2 *71:8 *71:12 20.7216 
3 *71:12 *127:GATE 20 
*END

*D_NET *72 0.00653487
*CONN
*P v14_in I
*I *136:A I *D sg13g2_inv_1
*CAP
1 v14_in 0.00320645
2 *136:A 0
3 *72:9 6.09915e-05
4 *72:5 0.00326744
5 *72:9 *73:6 0
6 *18:5 *72:5 0
*RES
1 v14_in *72:5 28.765 
2 *72:5 *72:9 20.4554 
3 *72:9 *136:A 20 
*END

*D_NET *73 0.0408457
*CONN
*I *127:CLK I *D sg13g2_lgcp_1
*I *137:Y O *D sg13g2_inv_1
*CAP
1 *127:CLK 0
2 *137:Y 0.000490602
3 *73:10 0.0199323
4 *73:6 0.0204229
5 *17:8 *73:10 0
6 *71:8 *73:10 0
7 *72:9 *73:6 0
*RES
1 *137:Y *73:6 24.5232 
2 *73:6 *73:10 197.681 
3 *73:10 *127:CLK 40 
*END

*D_NET *74 0.00653959
*CONN
*P v15_in I
*I *137:A I *D sg13g2_inv_1
*CAP
1 v15_in 0.00324606
2 *137:A 0
3 *74:9 2.37353e-05
4 *74:5 0.0032698
5 *20:8 *74:5 0
6 *21:5 *74:5 0
*RES
1 v15_in *74:5 28.765 
2 *74:5 *74:9 20.1914 
3 *74:9 *137:A 20 
*END

*D_NET *75 0.0060414
*CONN
*P v1_in I
*I *131:A I *D sg13g2_inv_1
*CAP
1 v1_in 0.00169271
2 *131:A 0
3 *75:13 9.19982e-05
4 *75:11 0.000156144
5 *75:9 0.000600452
6 *75:7 0.000578711
7 *75:5 0.00173512
8 *61:5 *75:5 0
9 *61:5 *75:9 0
10 *61:9 *75:9 0
11 *62:6 *75:11 4.76924e-05
12 *62:8 *75:9 0.00113858
13 *62:8 *75:13 0
*RES
1 v1_in *75:5 13.6928 
2 *75:5 *75:7 0.4576 
3 *75:7 *75:9 6.292 
4 *75:9 *75:11 0.5192 
5 *75:11 *75:13 0.8954 
6 *75:13 *131:A 20 
*END

*D_NET *76 0.0876722
*CONN
*I *126:D I *D sg13g2_dllrq_1
*I *138:Y O *D sg13g2_inv_1
*CAP
1 *126:D 0
2 *138:Y 0.0246159
3 *76:12 5.10275e-05
4 *76:8 0.0246669
5 *76:8 *78:10 0
6 *76:8 *80:14 0
7 *76:12 *78:14 3.31452e-06
8 *25:10 *76:8 0.0383351
*RES
1 *138:Y *76:8 260.059 
2 *76:8 *76:12 20.4422 
3 *76:12 *126:D 20 
*END

*D_NET *77 0.00645369
*CONN
*P v2_in I
*I *138:A I *D sg13g2_inv_1
*CAP
1 v2_in 0.00318552
2 *138:A 0
3 *77:9 4.13273e-05
4 *77:5 0.00322684
5 *77:9 *80:10 0
6 *26:5 *77:5 0
*RES
1 v2_in *77:5 28.765 
2 *77:5 *77:9 20.3498 
3 *77:9 *138:A 20 
*END

*D_NET *78 0.0511773
*CONN
*I *126:GATE_N I *D sg13g2_dllrq_1
*I *139:Y O *D sg13g2_inv_1
*CAP
1 *126:GATE_N 0
2 *139:Y 0.000325339
3 *78:14 6.21892e-05
4 *78:10 0.024719
5 *78:6 0.0249822
6 *78:6 *80:10 0.00108523
7 *78:10 *80:14 0
8 *76:8 *78:10 0
9 *76:12 *78:14 3.31452e-06
*RES
1 *139:Y *78:6 24.312 
2 *78:6 *78:10 240.304 
3 *78:10 *78:14 20.5302 
4 *78:14 *126:GATE_N 20 
*END

*D_NET *79 0.00706782
*CONN
*P v3_in I
*I *139:A I *D sg13g2_inv_1
*CAP
1 v3_in 0.00315384
2 *139:A 0
3 *79:9 3.99047e-05
4 *79:5 0.00319374
5 *28:10 *79:5 0.000680333
6 *29:5 *79:5 0
*RES
1 v3_in *79:5 28.765 
2 *79:5 *79:9 20.297 
3 *79:9 *139:A 20 
*END

*D_NET *80 0.0626401
*CONN
*I *126:RESET_B I *D sg13g2_dllrq_1
*I *140:Y O *D sg13g2_inv_1
*CAP
1 *126:RESET_B 0
2 *140:Y 0.000220665
3 *80:14 0.0298435
4 *80:10 0.0305203
5 *80:8 0.000713231
6 *80:6 0.000257102
7 *76:8 *80:14 0
8 *77:9 *80:10 0
9 *78:6 *80:10 0.00108523
10 *78:10 *80:14 0
*RES
1 *140:Y *80:6 22.0944 
2 *80:6 *80:8 0.2728 
3 *80:8 *80:10 7.5856 
4 *80:10 *80:14 242.31 
5 *80:14 *126:RESET_B 40 
*END

*D_NET *81 0.00799766
*CONN
*P v4_in I
*I *140:A I *D sg13g2_inv_1
*CAP
1 v4_in 0.00296339
2 *140:A 0
3 *81:5 0.00296339
4 *31:8 *81:5 0
5 *32:5 *81:5 0
6 *32:9 *81:5 0.00207088
*RES
1 v4_in *81:5 28.765 
2 *81:5 *140:A 40 
*END

*D_NET *82 0.178127
*CONN
*I *124:D I *D sg13g2_dfrbp_2
*I *141:Y O *D sg13g2_inv_1
*CAP
1 *124:D 0
2 *141:Y 0.0498558
3 *82:12 5.89774e-05
4 *82:8 0.0499148
5 *82:8 *84:12 0.0775793
6 *82:12 *86:16 0
7 a5_out *82:8 0.000718487
8 *34:10 *82:8 0
*RES
1 *141:Y *82:8 479.727 
2 *82:8 *82:12 20.5104 
3 *82:12 *124:D 20 
*END

*D_NET *83 0.00645993
*CONN
*P v5_in I
*I *141:A I *D sg13g2_inv_1
*CAP
1 v5_in 0.00320832
2 *141:A 0
3 *83:9 2.16461e-05
4 *83:5 0.00322997
5 *83:9 *84:6 0
6 *34:10 *83:5 0
7 *35:5 *83:5 0
*RES
1 v5_in *83:5 28.765 
2 *83:5 *83:9 20.1386 
3 *83:9 *141:A 20 
*END

*D_NET *84 0.178058
*CONN
*I *124:CLK I *D sg13g2_dfrbp_2
*I *142:Y O *D sg13g2_inv_1
*CAP
1 *124:CLK 0
2 *142:Y 0.000357585
3 *84:12 0.0493407
4 *84:8 0.049366
5 *84:6 0.000382865
6 *84:6 *86:8 0.00103196
7 *84:12 *86:12 0
8 a5_out *84:12 0
9 *82:8 *84:12 0.0775793
10 *83:9 *84:6 0
*RES
1 *142:Y *84:6 24.5232 
2 *84:6 *84:8 0.2728 
3 *84:8 *84:12 462.314 
4 *84:12 *124:CLK 40 
*END

*D_NET *85 0.00647321
*CONN
*P v6_in I
*I *142:A I *D sg13g2_inv_1
*CAP
1 v6_in 0.00319554
2 *142:A 0
3 *85:11 3.27101e-05
4 *85:9 4.10688e-05
5 *85:5 0.0032039
6 *85:11 *86:8 0
7 *37:8 *85:5 0
8 *38:5 *85:5 0
*RES
1 v6_in *85:5 28.7804 
2 *85:5 *85:9 20.0902 
3 *85:9 *85:11 0.2442 
4 *85:11 *142:A 20 
*END

*D_NET *86 0.101505
*CONN
*I *124:RESET_B I *D sg13g2_dfrbp_2
*I *143:Y O *D sg13g2_inv_1
*CAP
1 *124:RESET_B 0
2 *143:Y 2.52799e-05
3 *86:16 5.86767e-05
4 *86:12 0.0493652
5 *86:8 0.0501528
6 *86:6 0.000871559
7 *82:12 *86:16 0
8 *84:6 *86:8 0.00103196
9 *84:12 *86:12 0
10 *85:11 *86:8 0
*RES
1 *143:Y *86:6 20.2728 
2 *86:6 *86:8 9.1696 
3 *86:8 *86:12 460.466 
4 *86:12 *86:16 20.5104 
5 *86:16 *124:RESET_B 20 
*END

*D_NET *87 0.00711216
*CONN
*P v7_in I
*I *143:A I *D sg13g2_inv_1
*CAP
1 v7_in 0.00316691
2 *143:A 0
3 *87:9 4.42089e-05
4 *87:5 0.00321111
5 *40:8 *87:5 0.00068993
6 *41:5 *87:5 0
*RES
1 v7_in *87:5 28.765 
2 *87:5 *87:9 20.4026 
3 *87:9 *143:A 20 
*END

*D_NET *88 0.186793
*CONN
*I *129:D I *D sg13g2_sdfrbpq_1
*I *144:Y O *D sg13g2_inv_1
*CAP
1 *129:D 0
2 *144:Y 0.0311601
3 *88:12 3.79079e-05
4 *88:8 0.031198
5 *88:8 *90:12 0.0622148
6 *63:12 *88:8 0.0621822
*RES
1 *144:Y *88:8 392.686 
2 *88:8 *88:12 20.2992 
3 *88:12 *129:D 20 
*END

*D_NET *89 0.00804831
*CONN
*P v8_in I
*I *144:A I *D sg13g2_inv_1
*CAP
1 v8_in 0.00380231
2 *144:A 0
3 *89:13 0.000135851
4 *89:11 0.000151141
5 *89:9 6.02883e-05
6 *89:5 0.00384731
7 *89:5 *91:5 0
8 *89:9 *91:9 2.17705e-05
9 *89:13 *90:8 0
10 *89:13 *91:9 2.96396e-05
11 *43:8 *89:5 0
12 *44:5 *89:5 0
*RES
1 v8_in *89:5 28.688 
2 *89:5 *89:9 20.5104 
3 *89:9 *89:11 0.165 
4 *89:11 *89:13 0.9878 
5 *89:13 *144:A 20 
*END

*D_NET *90 0.143197
*CONN
*I *129:CLK I *D sg13g2_sdfrbpq_1
*I *145:Y O *D sg13g2_inv_1
*CAP
1 *129:CLK 0
2 *145:Y 2.52799e-05
3 *90:12 0.0316634
4 *90:8 0.032065
5 *90:6 0.000426954
6 *90:8 *91:9 0
7 *90:8 *91:13 0
8 *57:9 *90:12 0.000699488
9 *57:22 *90:12 0.0150176
10 *63:8 *90:8 0.00108483
11 *63:12 *90:12 0
12 *88:8 *90:12 0.0622148
13 *89:13 *90:8 0
*RES
1 *145:Y *90:6 20.2728 
2 *90:6 *90:8 4.7344 
3 *90:8 *90:12 376.567 
4 *90:12 *129:CLK 40 
*END

*D_NET *91 0.00914285
*CONN
*P v9_in I
*I *145:A I *D sg13g2_inv_1
*CAP
1 v9_in 0.00378125
2 *145:A 0
3 *91:13 9.77759e-05
4 *91:11 0.000144498
5 *91:9 0.000666688
6 *91:5 0.00440122
7 *43:8 *91:5 0
8 *47:5 *91:5 0
9 *63:8 *91:13 0
10 *89:5 *91:5 0
11 *89:9 *91:9 2.17705e-05
12 *89:13 *91:9 2.96396e-05
13 *90:8 *91:9 0
14 *90:8 *91:13 0
*RES
1 v9_in *91:5 28.5032 
2 *91:5 *91:9 25.368 
3 *91:9 *91:11 0.3498 
4 *91:11 *91:13 0.8778 
5 *91:13 *145:A 20 
*END
