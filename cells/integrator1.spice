* first integrator: Cs1 = 1 pF a side, input and DAC on one capacitor, 5-bit trim bank
.subckt integrator1 vinp vinn refp refn vcm vcmi vtrp vtrn p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb smpin smpinb smpcm smpcmb trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0
+ ib x1p x1n vdd vss

* amplifier and common-mode loop
* sump is the OTA's inverting input for x1p, so charge from the P path raises x1p
Xota sumn sump x1p x1n cmc cmref ib vdd vss ota1
Xcmfb x1p x1n cmc cmref vcm p1 p1b p2 p2b vdd vss cmfb

* integrating capacitors
* Cs1 and Ci1 are written as the 50 fF units of the drawn common-centroid array
* (4.85 um squares), because the MIM edge term makes one large square differ from
* the sum of its units.
* Ci1 = 106 units of 50 fF = 5.30 pF, so a1 = 20/106 = 0.1887 (tcl/coefficients.txt
* asks for 0.1898 and rounds Ci1 up); top plate on the summing node
XCi1p_1 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_2 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_3 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_4 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_5 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_6 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_7 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_8 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_9 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_10 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_11 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_12 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_13 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_14 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_15 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_16 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_17 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_18 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_19 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_20 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_21 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_22 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_23 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_24 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_25 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_26 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_27 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_28 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_29 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_30 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_31 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_32 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_33 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_34 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_35 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_36 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_37 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_38 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_39 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_40 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_41 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_42 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_43 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_44 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_45 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_46 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_47 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_48 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_49 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_50 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_51 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_52 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_53 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_54 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_55 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_56 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_57 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_58 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_59 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_60 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_61 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_62 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_63 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_64 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_65 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_66 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_67 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_68 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_69 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_70 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_71 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_72 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_73 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_74 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_75 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_76 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_77 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_78 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_79 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_80 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_81 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_82 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_83 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_84 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_85 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_86 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_87 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_88 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_89 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_90 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_91 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_92 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_93 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_94 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_95 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_96 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_97 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_98 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_99 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_100 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_101 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_102 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_103 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_104 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_105 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1p_106 sump x1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_1 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_2 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_3 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_4 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_5 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_6 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_7 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_8 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_9 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_10 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_11 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_12 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_13 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_14 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_15 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_16 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_17 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_18 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_19 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_20 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_21 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_22 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_23 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_24 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_25 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_26 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_27 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_28 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_29 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_30 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_31 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_32 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_33 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_34 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_35 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_36 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_37 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_38 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_39 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_40 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_41 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_42 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_43 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_44 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_45 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_46 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_47 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_48 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_49 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_50 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_51 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_52 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_53 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_54 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_55 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_56 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_57 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_58 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_59 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_60 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_61 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_62 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_63 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_64 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_65 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_66 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_67 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_68 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_69 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_70 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_71 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_72 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_73 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_74 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_75 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_76 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_77 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_78 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_79 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_80 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_81 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_82 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_83 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_84 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_85 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_86 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_87 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_88 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_89 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_90 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_91 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_92 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_93 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_94 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_95 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_96 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_97 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_98 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_99 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_100 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_101 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_102 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_103 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_104 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_105 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCi1n_106 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* sampling capacitors, 20 units of 50 fF
XCs1p_1 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_2 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_3 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_4 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_5 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_6 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_7 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_8 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_9 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_10 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_11 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_12 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_13 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_14 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_15 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_16 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_17 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_18 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_19 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1p_20 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_1 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_2 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_3 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_4 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_5 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_6 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_7 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_8 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_9 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_10 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_11 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_12 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_13 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_14 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_15 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_16 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_17 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_18 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_19 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCs1n_20 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* input and cal short, bootstrapped because both sit near mid-rail
Xinp vinp bsp smpin smpinb vdd vss bootsw
Xinn vinn bsn smpin smpinb vdd vss bootsw
Xcalp vcm bsp smpcm smpcmb vdd vss bootsw
Xcaln vcm bsn smpcm smpcmb vdd vss bootsw

* DAC, PMOS at refp and NMOS at refn
* PMOS at 4.5 times the NMOS width, so both are near 0.63 kOhm at tt. The summing-node
* common mode drifts early in phase 2 and draws current through Cs1, and unequal switch
* resistance would turn that into a slow differential tail on x1.
XMdpp bsp dpb refp vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMdnp bsp dn refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdpn bsn dp refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdnn bsn dnb refp vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* top plates, vcmi in phase 1, summing node in phase 2
XMtp1 tsp p1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn1 tsn p1 vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp2 tsp p2 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtn2 tsn p2 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim outer plates
* bank a steps vtrp to vtrn and bank b the other way; low-Vt because the taps sit at 0.63 and 0.72 V
XMtoa1 toa p1d vtrp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtoa2 toa p2d vtrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtob1 tob p1d vtrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtob2 tob p2d vtrp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim units
* Cu = 1.03 um square, 2.78 fF with the model's edge term, so one code moves
* 4 x 90 mV x Cu = 1 mV x Cs1 at the input
* bank a bit 0
XCta0_1 tia0 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank a bit 1
XCta1_1 tia1 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta1_2 tia1 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank a bit 2
XCta2_1 tia2 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta2_2 tia2 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta2_3 tia2 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta2_4 tia2 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank a bit 3
XCta3_1 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta3_2 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta3_3 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta3_4 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta3_5 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta3_6 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta3_7 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta3_8 tia3 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank a bit 4
XCta4_1 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_2 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_3 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_4 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_5 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_6 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_7 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_8 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_9 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_10 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_11 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_12 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_13 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_14 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_15 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCta4_16 tia4 toa sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank b bit 0
XCtb0_1 tib0 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank b bit 1
XCtb1_1 tib1 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb1_2 tib1 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank b bit 2
XCtb2_1 tib2 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb2_2 tib2 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb2_3 tib2 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb2_4 tib2 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank b bit 3
XCtb3_1 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb3_2 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb3_3 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb3_4 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb3_5 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb3_6 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb3_7 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb3_8 tib3 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
* bank b bit 4
XCtb4_1 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_2 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_3 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_4 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_5 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_6 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_7 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_8 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_9 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_10 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_11 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_12 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_13 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_14 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_15 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03
XCtb4_16 tib4 tob sky130_fd_pr__cap_mim_m3_1 w=1.03 l=1.03

* trim inner plates
* bit set: bank a into sump and bank b into sumn; bit clear: crossed
XMia0r tia0 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia0p tia0 trp0 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia0n tia0 trn0 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib0r tib0 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib0p tib0 trp0 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib0n tib0 trn0 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia1r tia1 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia1p tia1 trp1 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia1n tia1 trn1 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib1r tib1 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib1p tib1 trp1 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib1n tib1 trn1 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia2r tia2 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia2p tia2 trp2 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia2n tia2 trn2 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib2r tib2 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib2p tib2 trp2 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib2n tib2 trn2 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia3r tia3 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia3p tia3 trp3 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia3n tia3 trn3 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib3r tib3 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib3p tib3 trp3 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib3n tib3 trn3 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia4r tia4 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia4p tia4 trp4 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMia4n tia4 trn4 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib4r tib4 p1 vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib4p tib4 trp4 sumn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMib4n tib4 trn4 sump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends integrator1
