v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mdcc: replica in the centre, followers beside it, sinks and copies outside; side 2 mirrors side 1} 40 -1000 0 0 0.3 0.3 {}
T {every device meant to saturate keeps 100 mV of Vds - Vdsat at every corner; none is meant to be in triode} 40 -960 0 0 0.2 0.2 {}
C {iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 60 0 0 {name=p2 lab=vss}
C {iopin.sym} 1140 -210 0 0 {name=p3 lab=x1}
C {iopin.sym} 1500 -210 0 1 {name=p4 lab=x2}
C {iopin.sym} 1300 -200 0 0 {name=p5 lab=b}
C {iopin.sym} 660 -470 0 0 {name=p6 lab=z}
C {iopin.sym} 40 -680 0 0 {name=p7 lab=ib}
C {ipin.sym} 60 -740 0 0 {name=p8 lab=en_h}
C {ipin.sym} 1120 -120 0 0 {name=p9 lab=en_hb}
C {iopin.sym} 200 -180 0 0 {name=p10 lab=nbias}
C {iopin.sym} 960 -500 0 0 {name=p11 lab=drain1}
C {iopin.sym} 1680 -500 0 1 {name=p12 lab=drain2}
C {iopin.sym} 680 -240 0 0 {name=p13 lab=sink1}
C {iopin.sym} 1960 -240 0 1 {name=p14 lab=sink2}
C {lab_pin.sym} 800 -740 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -540 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -120 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -120 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -740 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -280 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -740 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -540 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -120 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -120 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -740 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -280 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -120 0 1 {name=l38 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1280 -740 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -740 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -280 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -120 0 0 {name=l44 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 280 -740 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -740 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -120 0 0 {name=l47 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 600 -740 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 -740 0 0 {name=l49 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 2200 -740 0 0 {name=l50 sig_type=std_logic lab=en_h}
C {lab_wire.sym} 740 -740 0 0 {name=w51 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 740 -540 0 0 {name=w52 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 740 -400 0 0 {name=w53 sig_type=std_logic lab=gate}
C {lab_wire.sym} 1060 -400 0 0 {name=w54 sig_type=std_logic lab=cas}
C {lab_wire.sym} 780 -810 0 0 {name=w55 sig_type=std_logic lab=zdeg2}
C {lab_wire.sym} 780 -710 0 0 {name=w56 sig_type=std_logic lab=zcas2}
C {lab_wire.sym} 780 -370 0 0 {name=w57 sig_type=std_logic lab=copy1}
C {lab_wire.sym} 780 -90 0 0 {name=w58 sig_type=std_logic lab=cdeg1}
C {lab_wire.sym} 940 -90 0 0 {name=w59 sig_type=std_logic lab=sdeg1}
C {lab_wire.sym} 1100 -810 0 0 {name=w60 sig_type=std_logic lab=pdeg4}
C {lab_wire.sym} 1100 -370 0 0 {name=w61 sig_type=std_logic lab=fol1}
C {lab_wire.sym} 1860 -810 0 0 {name=w62 sig_type=std_logic lab=zdeg1}
C {lab_wire.sym} 1860 -710 0 0 {name=w63 sig_type=std_logic lab=zcas1}
C {lab_wire.sym} 1860 -370 0 0 {name=w64 sig_type=std_logic lab=copy2}
C {lab_wire.sym} 1860 -90 0 0 {name=w65 sig_type=std_logic lab=cdeg2}
C {lab_wire.sym} 1700 -90 0 0 {name=w66 sig_type=std_logic lab=sdeg2}
C {lab_wire.sym} 1540 -810 0 0 {name=w67 sig_type=std_logic lab=pdeg5}
C {lab_wire.sym} 1540 -370 0 0 {name=w68 sig_type=std_logic lab=fol2}
C {lab_wire.sym} 1260 -810 0 0 {name=w69 sig_type=std_logic lab=pdeg2}
C {lab_wire.sym} 1380 -810 0 0 {name=w70 sig_type=std_logic lab=pdeg3}
C {lab_wire.sym} 1260 -370 0 0 {name=w71 sig_type=std_logic lab=replica}
C {lab_wire.sym} 1380 -250 0 0 {name=w72 sig_type=std_logic lab=shift}
C {lab_wire.sym} 1000 -80 0 0 {name=w76 sig_type=std_logic lab=comp1}
C {lab_wire.sym} 1640 -80 0 0 {name=w77 sig_type=std_logic lab=comp2}
C {lab_wire.sym} 660 -300 0 0 {name=w78 sig_type=std_logic lab=lagm1}
C {lab_wire.sym} 670 -120 0 0 {name=w79 sig_type=std_logic lab=lag1}
C {lab_wire.sym} 260 -810 0 0 {name=w73 sig_type=std_logic lab=pdeg0}
C {lab_wire.sym} 420 -810 0 0 {name=w74 sig_type=std_logic lab=pdeg1}
C {lab_wire.sym} 580 -810 0 0 {name=w75 sig_type=std_logic lab=pcdeg}
N 740 -740 700 -740 {lab=mirror}
N 780 -740 800 -740 {lab=vdd}
N 740 -540 720 -540 {lab=pcas}
N 780 -540 800 -540 {lab=vdd}
N 740 -400 720 -400 {lab=gate}
N 780 -400 800 -400 {lab=vss}
N 740 -120 720 -120 {lab=lag1}
N 780 -120 800 -120 {lab=vss}
N 900 -120 880 -120 {lab=sink1}
N 940 -120 960 -120 {lab=vss}
N 1060 -740 1040 -740 {lab=ib}
N 1100 -740 1120 -740 {lab=vdd}
N 1060 -400 1040 -400 {lab=cas}
N 1100 -400 1120 -400 {lab=vss}
N 1060 -280 1040 -280 {lab=gate}
N 1100 -280 1120 -280 {lab=vss}
N 1140 -120 1120 -120 {lab=en_hb}
N 1180 -120 1180 -90 {lab=vss}
N 1900 -740 1940 -740 {lab=mirror}
N 1860 -740 1840 -740 {lab=vdd}
N 1900 -540 1920 -540 {lab=pcas}
N 1860 -540 1840 -540 {lab=vdd}
N 1900 -400 1920 -400 {lab=gate}
N 1860 -400 1840 -400 {lab=vss}
N 1900 -120 1920 -120 {lab=sink2}
N 1860 -120 1840 -120 {lab=vss}
N 1740 -120 1760 -120 {lab=sink2}
N 1700 -120 1680 -120 {lab=vss}
N 1580 -740 1600 -740 {lab=ib}
N 1540 -740 1520 -740 {lab=vdd}
N 1580 -400 1600 -400 {lab=cas}
N 1540 -400 1520 -400 {lab=vss}
N 1580 -280 1600 -280 {lab=gate}
N 1540 -280 1520 -280 {lab=vss}
N 1500 -120 1520 -120 {lab=en_hb}
N 1460 -120 1460 -90 {lab=vss}
N 1220 -740 1200 -740 {lab=ib}
N 1260 -740 1280 -740 {lab=vdd}
N 1420 -740 1440 -740 {lab=ib}
N 1380 -740 1360 -740 {lab=vdd}
N 1220 -400 1200 -400 {lab=cas}
N 1260 -400 1280 -400 {lab=vss}
N 1220 -280 1200 -280 {lab=gate}
N 1260 -280 1280 -280 {lab=vss}
N 1220 -120 1200 -120 {lab=nbias}
N 1260 -120 1260 -90 {lab=vss}
N 1420 -280 1440 -280 {lab=gate}
N 1380 -280 1360 -280 {lab=vss}
N 1420 -120 1440 -120 {lab=nbias}
N 1380 -120 1380 -90 {lab=vss}
N 1300 -120 1280 -120 {lab=en_hb}
N 1340 -120 1340 -90 {lab=vss}
N 80 -740 60 -740 {lab=en_h}
N 120 -740 120 -770 {lab=vdd}
N 220 -740 200 -740 {lab=ib}
N 260 -740 280 -740 {lab=vdd}
N 380 -740 360 -740 {lab=ib}
N 420 -740 440 -740 {lab=vdd}
N 380 -120 360 -120 {lab=nbias}
N 420 -120 420 -90 {lab=vss}
N 220 -120 200 -120 {lab=en_hb}
N 260 -120 260 -90 {lab=vss}
N 540 -740 500 -740 {lab=pcas}
N 580 -740 600 -740 {lab=vdd}
N 540 -120 520 -120 {lab=nbias}
N 580 -120 580 -90 {lab=vss}
N 2060 -740 2040 -740 {lab=en_h}
N 2100 -740 2100 -770 {lab=vdd}
N 2220 -740 2200 -740 {lab=en_h}
N 2260 -740 2260 -770 {lab=vdd}
N 1260 -200 1300 -200 {lab=b}
N 780 -470 660 -470 {lab=z}
N 1860 -480 1960 -480 {lab=mirror}
N 1960 -480 1960 -600 {lab=mirror}
N 780 -870 780 -900 {lab=vdd}
N 1100 -870 1100 -900 {lab=vdd}
N 1860 -870 1860 -900 {lab=vdd}
N 1540 -870 1540 -900 {lab=vdd}
N 1260 -870 1260 -900 {lab=vdd}
N 1380 -870 1380 -900 {lab=vdd}
N 120 -770 120 -900 {lab=vdd}
N 260 -870 260 -900 {lab=vdd}
N 420 -870 420 -900 {lab=vdd}
N 580 -870 580 -900 {lab=vdd}
N 2100 -770 2100 -900 {lab=vdd}
N 2260 -770 2260 -900 {lab=vdd}
N 40 -900 120 -900 {lab=vdd}
N 120 -900 260 -900 {lab=vdd}
N 260 -900 420 -900 {lab=vdd}
N 420 -900 580 -900 {lab=vdd}
N 580 -900 780 -900 {lab=vdd}
N 780 -900 1100 -900 {lab=vdd}
N 1100 -900 1260 -900 {lab=vdd}
N 1260 -900 1380 -900 {lab=vdd}
N 1380 -900 1540 -900 {lab=vdd}
N 1540 -900 1860 -900 {lab=vdd}
N 1860 -900 2100 -900 {lab=vdd}
N 2100 -900 2260 -900 {lab=vdd}
N 780 -810 780 -770 {lab=zdeg2}
N 780 -710 780 -570 {lab=zcas2}
N 1860 -510 1860 -480 {lab=mirror}
N 1860 -480 1860 -430 {lab=mirror}
N 700 -740 700 -600 {lab=mirror}
N 1940 -740 1940 -600 {lab=mirror}
N 2260 -710 2260 -600 {lab=mirror}
N 700 -600 1940 -600 {lab=mirror}
N 1940 -600 1960 -600 {lab=mirror}
N 1960 -600 2260 -600 {lab=mirror}
N 780 -510 780 -470 {lab=z}
N 780 -470 780 -430 {lab=z}
N 720 -540 720 -640 {lab=pcas}
N 1920 -540 1920 -640 {lab=pcas}
N 580 -710 580 -640 {lab=pcas}
N 500 -740 500 -640 {lab=pcas}
N 580 -150 580 -640 {lab=pcas}
N 2100 -710 2100 -640 {lab=pcas}
N 500 -640 580 -640 {lab=pcas}
N 580 -640 720 -640 {lab=pcas}
N 720 -640 1920 -640 {lab=pcas}
N 1920 -640 2100 -640 {lab=pcas}
N 720 -400 720 -340 {lab=gate}
N 1040 -280 1040 -340 {lab=gate}
N 1920 -400 1920 -340 {lab=gate}
N 1600 -280 1600 -340 {lab=gate}
N 1200 -280 1200 -340 {lab=gate}
N 1400 -370 1400 -340 {lab=gate}
N 1380 -310 1380 -340 {lab=gate}
N 1440 -280 1440 -340 {lab=gate}
N 1340 -150 1340 -340 {lab=gate}
N 720 -340 1040 -340 {lab=gate}
N 1040 -340 1200 -340 {lab=gate}
N 1200 -340 1340 -340 {lab=gate}
N 1340 -340 1380 -340 {lab=gate}
N 1380 -340 1400 -340 {lab=gate}
N 1400 -340 1440 -340 {lab=gate}
N 1440 -340 1600 -340 {lab=gate}
N 1600 -340 1920 -340 {lab=gate}
N 780 -370 780 -150 {lab=copy1}
N 880 -120 880 -240 {lab=sink1}
N 680 -240 700 -240 {lab=sink1}
N 700 -240 720 -240 {lab=sink1}
N 700 -300 610 -300 {lab=lagm1}
N 610 -240 610 -120 {lab=lag1}
N 610 -120 720 -120 {lab=lag1}
N 720 -240 880 -240 {lab=sink1}
N 780 -90 780 -50 {lab=cdeg1}
N 780 10 780 60 {lab=vss}
N 940 10 940 60 {lab=vss}
N 1000 10 1000 60 {lab=vss}
N 1180 -90 1180 60 {lab=vss}
N 1860 10 1860 60 {lab=vss}
N 1700 10 1700 60 {lab=vss}
N 1640 10 1640 60 {lab=vss}
N 1460 -90 1460 60 {lab=vss}
N 1260 -90 1260 60 {lab=vss}
N 1380 -90 1380 60 {lab=vss}
N 1340 -90 1340 60 {lab=vss}
N 420 -90 420 60 {lab=vss}
N 260 -90 260 60 {lab=vss}
N 580 -90 580 60 {lab=vss}
N 40 60 260 60 {lab=vss}
N 260 60 420 60 {lab=vss}
N 420 60 580 60 {lab=vss}
N 580 60 780 60 {lab=vss}
N 780 60 940 60 {lab=vss}
N 940 60 1000 60 {lab=vss}
N 1000 60 1180 60 {lab=vss}
N 1180 60 1260 60 {lab=vss}
N 1260 60 1340 60 {lab=vss}
N 1340 60 1380 60 {lab=vss}
N 1380 60 1460 60 {lab=vss}
N 1460 60 1640 60 {lab=vss}
N 1640 60 1700 60 {lab=vss}
N 1700 60 1860 60 {lab=vss}
N 940 -150 940 -210 {lab=x1}
N 1100 -250 1100 -210 {lab=x1}
N 940 -210 1100 -210 {lab=x1}
N 1100 -210 1140 -210 {lab=x1}
N 940 -90 940 -50 {lab=sdeg1}
N 1000 -140 1000 -500 {lab=drain1}
N 1000 -80 1000 -50 {lab=comp1}
N 1100 -710 1100 -500 {lab=drain1}
N 1100 -430 1100 -500 {lab=drain1}
N 1180 -150 1180 -500 {lab=drain1}
N 960 -500 1000 -500 {lab=drain1}
N 1000 -500 1100 -500 {lab=drain1}
N 1100 -500 1180 -500 {lab=drain1}
N 1100 -810 1100 -770 {lab=pdeg4}
N 1040 -740 1040 -680 {lab=ib}
N 1600 -740 1600 -680 {lab=ib}
N 1200 -740 1200 -680 {lab=ib}
N 1440 -740 1440 -680 {lab=ib}
N 120 -710 120 -680 {lab=ib}
N 260 -710 260 -680 {lab=ib}
N 200 -740 200 -680 {lab=ib}
N 360 -740 360 -680 {lab=ib}
N 40 -680 120 -680 {lab=ib}
N 120 -680 200 -680 {lab=ib}
N 200 -680 260 -680 {lab=ib}
N 260 -680 360 -680 {lab=ib}
N 360 -680 1040 -680 {lab=ib}
N 1040 -680 1200 -680 {lab=ib}
N 1200 -680 1440 -680 {lab=ib}
N 1440 -680 1600 -680 {lab=ib}
N 1040 -400 1040 -470 {lab=cas}
N 1600 -400 1600 -470 {lab=cas}
N 1260 -710 1260 -470 {lab=cas}
N 1380 -710 1380 -470 {lab=cas}
N 1260 -430 1260 -470 {lab=cas}
N 1200 -400 1200 -470 {lab=cas}
N 1400 -430 1400 -470 {lab=cas}
N 1040 -470 1200 -470 {lab=cas}
N 1200 -470 1260 -470 {lab=cas}
N 1260 -470 1380 -470 {lab=cas}
N 1380 -470 1400 -470 {lab=cas}
N 1400 -470 1600 -470 {lab=cas}
N 1100 -370 1100 -310 {lab=fol1}
N 1860 -810 1860 -770 {lab=zdeg1}
N 1860 -710 1860 -570 {lab=zcas1}
N 1860 -370 1860 -150 {lab=copy2}
N 1920 -120 1920 -240 {lab=sink2}
N 1760 -120 1760 -240 {lab=sink2}
N 1760 -240 1920 -240 {lab=sink2}
N 1920 -240 1960 -240 {lab=sink2}
N 1860 -90 1860 -50 {lab=cdeg2}
N 1700 -150 1700 -210 {lab=x2}
N 1540 -250 1540 -210 {lab=x2}
N 1500 -210 1540 -210 {lab=x2}
N 1540 -210 1700 -210 {lab=x2}
N 1700 -90 1700 -50 {lab=sdeg2}
N 1640 -140 1640 -500 {lab=drain2}
N 1640 -80 1640 -50 {lab=comp2}
N 1540 -710 1540 -500 {lab=drain2}
N 1540 -430 1540 -500 {lab=drain2}
N 1460 -150 1460 -500 {lab=drain2}
N 1460 -500 1540 -500 {lab=drain2}
N 1540 -500 1640 -500 {lab=drain2}
N 1640 -500 1680 -500 {lab=drain2}
N 1540 -810 1540 -770 {lab=pdeg5}
N 1540 -370 1540 -310 {lab=fol2}
N 1260 -810 1260 -770 {lab=pdeg2}
N 1380 -810 1380 -770 {lab=pdeg3}
N 1260 -370 1260 -310 {lab=replica}
N 1260 -250 1260 -200 {lab=b}
N 1260 -200 1260 -150 {lab=b}
N 1200 -120 1200 -180 {lab=nbias}
N 1440 -120 1440 -180 {lab=nbias}
N 420 -710 420 -180 {lab=nbias}
N 420 -150 420 -180 {lab=nbias}
N 360 -120 360 -180 {lab=nbias}
N 260 -150 260 -180 {lab=nbias}
N 520 -120 520 -180 {lab=nbias}
N 200 -180 260 -180 {lab=nbias}
N 260 -180 360 -180 {lab=nbias}
N 360 -180 420 -180 {lab=nbias}
N 420 -180 520 -180 {lab=nbias}
N 520 -180 1200 -180 {lab=nbias}
N 1200 -180 1440 -180 {lab=nbias}
N 1380 -250 1380 -150 {lab=shift}
N 260 -810 260 -770 {lab=pdeg0}
N 420 -810 420 -770 {lab=pdeg1}
N 580 -810 580 -770 {lab=pcdeg}
C {sg13g2_pr/rppd.sym} 780 -840 0 0 {name=RZ2 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k} 790 -848 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -740 0 0 {name=MZ2 l=2u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Z mirror, matched by RZ2} 790 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -540 0 0 {name=MZC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, low Vdsat} 790 -528 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -400 0 0 {name=MK1 l=1.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M2: copy drain at B} 790 -388 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -120 0 0 {name=MC1 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= MS1, WL 160 um2} 790 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 700 -270 0 0 {name=RG1A w=2u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
T {23k each: side 1's copy lags as side 2's Z mirror} 600 -356 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 610 -270 0 0 {name=RG1B w=2u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 u wide as RZ1, so the lag tracks the mirror's} 600 -342 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 780 -20 0 0 {name=RC1 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k, matches RS1} 790 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -120 0 0 {name=MS1 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 6 to 11 uA, WL 160 um2} 950 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 940 -20 0 0 {name=RS1 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k, 0.3 V at 10 uA} 950 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -110 0 0 {name=CC1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {about 0.5 pF: x loop crossover near 3 MHz} 1010 -118 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1000 -20 0 0 {name=RCC1 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k: zero near 11 MHz, holds the pairs' rise to 0.7 dB at ff_hot} 1010 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1100 -840 0 0 {name=RMP2 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -740 0 0 {name=MP2 l=6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit, follower bias 10 uA} 1110 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -400 0 0 {name=MF1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= MKR, sets M2 Vds} 1110 -388 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -280 0 0 {name=M2 l=3u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M1, WL 180 um2 for X offset} 1110 -268 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -120 0 0 {name=MXN3 l=0.65u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down} 1190 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1860 -840 0 0 {name=RZ1 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k} 1750 -848 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -740 0 1 {name=MZ1 l=2u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {Z mirror, small for a fast mirror pole, 0.3 V in RZ1} 1730 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -540 0 1 {name=MZC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, low Vdsat} 1730 -528 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -400 0 1 {name=MK2 l=1.5u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {as M5: copy drain at B} 1730 -388 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -120 0 1 {name=MC2 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= MS2, WL 160 um2} 1730 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1860 -20 0 0 {name=RC2 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k, matches RS2} 1750 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -120 0 1 {name=MS2 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink 6 to 11 uA, WL 160 um2} 1570 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1700 -20 0 0 {name=RS2 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k, 0.3 V at 10 uA} 1590 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1640 -110 0 0 {name=CC2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {about 0.5 pF, as CC1} 1530 -118 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1640 -20 0 0 {name=RCC2 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k, as RCC1} 1530 -28 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1540 -840 0 0 {name=RMP5 w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -740 0 1 {name=MP5 l=6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit, follower bias 10 uA} 1410 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -400 0 1 {name=MF2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= MKR, sets M5 Vds} 1410 -388 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -280 0 1 {name=M5 l=3u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M1, WL 180 um2 for X offset} 1410 -268 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -120 0 1 {name=MXN4 l=0.65u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down} 1330 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1260 -840 0 0 {name=RMP1A w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -740 0 0 {name=MP1A l=6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two units: 10 uA to M1, 10 uA to RSH} 1270 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1380 -840 0 0 {name=RMP1B w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -740 0 1 {name=MP1B l=6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second replica unit} 1250 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -400 0 0 {name=MKR l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica cascode diode} 1270 -388 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -280 0 0 {name=M1 l=3u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica at the followers' density} 1270 -268 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -120 0 0 {name=MNR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {returns the replica's 10 uA from B} 1270 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=RSH w=1u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
T {40k: 0.4 V, follower Vds about 0.3 V} 1290 -408 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -280 0 1 {name=MKS l=3u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {= M1: shift node sits at B} 1250 -268 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -120 0 1 {name=MNS l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA, drain at B like MNR} 1250 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -120 0 0 {name=MXN2 l=0.65u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down} 1350 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -740 0 0 {name=MXP1 l=0.65u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down} 130 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 260 -840 0 0 {name=RMPB w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -740 0 0 {name=MPB l=6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA unit, WL 240 um2, 0.3 V in RMPB} 270 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 420 -840 0 0 {name=RMPN w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -740 0 0 {name=MPN l=6u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit, 10 uA to MNB} 430 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MNB l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS bias diode 10 uA} 430 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -120 0 0 {name=MXN1 l=0.65u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down} 270 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 580 -840 0 0 {name=RPC w=2u l=232u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k, tracks RZ} 590 -848 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -740 0 0 {name=MPC l=1u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {narrow: Vsg sets MZ and MZC margins} 590 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -120 0 0 {name=MNC l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA for pcas} 590 -108 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -740 0 0 {name=MXP2 l=0.65u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down} 2110 -728 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -740 0 0 {name=MXP3 l=0.65u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down} 2270 -728 0 0 0.12 0.12 {}
