v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {opin.sym} -200 80 0 0 {name=p3 lab=icp}
C {opin.sym} -200 120 0 0 {name=p4 lab=iamp}
C {opin.sym} -400 120 0 0 {name=p8 lab=iline}
C {opin.sym} -200 160 0 0 {name=p5 lab=vpre}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {unit side, 8 x 6 fins: 0.1 ua a fin keeps it weakly inverted} 0 -80 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NM1a model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ngate}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
C {asap7/nfet.sym} 160 0 0 0 {name=NM1b model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=ngate}
C {lab_pin.sym} 180 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 -30 0 1 {name=l7 lab=ngate}
C {lab_pin.sym} 180 30 0 1 {name=l8 lab=vss}
C {asap7/nfet.sym} 320 0 0 0 {name=NM1c model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=ngate}
C {lab_pin.sym} 340 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 340 -30 0 1 {name=l11 lab=ngate}
C {lab_pin.sym} 340 30 0 1 {name=l12 lab=vss}
C {asap7/nfet.sym} 480 0 0 0 {name=NM1d model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 460 0 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 500 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=ngate}
C {lab_pin.sym} 500 30 0 1 {name=l16 lab=vss}
C {asap7/nfet.sym} 640 0 0 0 {name=NM1e model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 620 0 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} 660 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l19 lab=ngate}
C {lab_pin.sym} 660 30 0 1 {name=l20 lab=vss}
C {asap7/nfet.sym} 800 0 0 0 {name=NM1f model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=ngate}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=ngate}
C {lab_pin.sym} 820 30 0 1 {name=l24 lab=vss}
C {asap7/nfet.sym} 960 0 0 0 {name=NM1g model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 940 0 0 0 {name=l25 lab=ngate}
C {lab_pin.sym} 980 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 980 -30 0 1 {name=l27 lab=ngate}
C {lab_pin.sym} 980 30 0 1 {name=l28 lab=vss}
C {asap7/nfet.sym} 1120 0 0 0 {name=NM1h model=nmos_rvt l=42n nfin=6}
C {lab_pin.sym} 1100 0 0 0 {name=l29 lab=ngate}
C {lab_pin.sym} 1140 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 lab=ngate}
C {lab_pin.sym} 1140 30 0 1 {name=l32 lab=vss}
T {k = 64, 8 x 384 fins: about 110 mv on tail at 25 c, offsets averaged over 8 a side} 0 160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 240 0 0 {name=NM2a model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} -20 240 0 0 {name=l33 lab=ngate}
C {lab_pin.sym} 20 240 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=pgate}
C {lab_pin.sym} 20 270 0 1 {name=l36 lab=tail}
C {asap7/nfet.sym} 160 240 0 0 {name=NM2b model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 140 240 0 0 {name=l37 lab=ngate}
C {lab_pin.sym} 180 240 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 180 210 0 1 {name=l39 lab=pgate}
C {lab_pin.sym} 180 270 0 1 {name=l40 lab=tail}
C {asap7/nfet.sym} 320 240 0 0 {name=NM2c model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 300 240 0 0 {name=l41 lab=ngate}
C {lab_pin.sym} 340 240 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 340 210 0 1 {name=l43 lab=pgate}
C {lab_pin.sym} 340 270 0 1 {name=l44 lab=tail}
C {asap7/nfet.sym} 480 240 0 0 {name=NM2d model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 460 240 0 0 {name=l45 lab=ngate}
C {lab_pin.sym} 500 240 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 500 210 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 500 270 0 1 {name=l48 lab=tail}
C {asap7/nfet.sym} 640 240 0 0 {name=NM2e model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 620 240 0 0 {name=l49 lab=ngate}
C {lab_pin.sym} 660 240 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 660 210 0 1 {name=l51 lab=pgate}
C {lab_pin.sym} 660 270 0 1 {name=l52 lab=tail}
C {asap7/nfet.sym} 800 240 0 0 {name=NM2f model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 780 240 0 0 {name=l53 lab=ngate}
C {lab_pin.sym} 820 240 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 820 210 0 1 {name=l55 lab=pgate}
C {lab_pin.sym} 820 270 0 1 {name=l56 lab=tail}
C {asap7/nfet.sym} 960 240 0 0 {name=NM2g model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 940 240 0 0 {name=l57 lab=ngate}
C {lab_pin.sym} 980 240 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 980 210 0 1 {name=l59 lab=pgate}
C {lab_pin.sym} 980 270 0 1 {name=l60 lab=tail}
C {asap7/nfet.sym} 1120 240 0 0 {name=NM2h model=nmos_rvt l=42n nfin=384}
C {lab_pin.sym} 1100 240 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 1140 240 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1140 210 0 1 {name=l63 lab=pgate}
C {lab_pin.sym} 1140 270 0 1 {name=l64 lab=tail}
T {one instance of 16 fins, as the diode: its offset reaches tail divided by ln k} 0 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 480 0 0 {name=NP1 model=pmos_slvt l=84n nfin=16}
C {lab_pin.sym} -20 480 0 0 {name=l401 lab=pgate}
C {lab_pin.sym} 20 480 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l403 lab=score}
C {lab_pin.sym} 20 510 0 1 {name=l404 lab=ngate}
C {asap7/res.sym} 160 480 0 0 {name=Rcore value=12.6k}
C {lab_pin.sym} 160 450 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} 160 510 0 1 {name=l406 lab=score}
T {16 one-fin units in the diode and in icp: their offsets average over 16, which the cold ff spread needs} 0 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 720 0 0 {name=NP2a model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} -20 720 0 0 {name=l407 lab=pgate}
C {lab_pin.sym} 20 720 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l409 lab=sdiode}
C {lab_pin.sym} 20 750 0 1 {name=l410 lab=pgate}
C {asap7/pfet.sym} 160 720 0 0 {name=NP2b model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 140 720 0 0 {name=l411 lab=pgate}
C {lab_pin.sym} 180 720 0 1 {name=l412 lab=vdd}
C {lab_pin.sym} 180 690 0 1 {name=l413 lab=sdiode}
C {lab_pin.sym} 180 750 0 1 {name=l414 lab=pgate}
C {asap7/pfet.sym} 320 720 0 0 {name=NP2c model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 300 720 0 0 {name=l415 lab=pgate}
C {lab_pin.sym} 340 720 0 1 {name=l416 lab=vdd}
C {lab_pin.sym} 340 690 0 1 {name=l417 lab=sdiode}
C {lab_pin.sym} 340 750 0 1 {name=l418 lab=pgate}
C {asap7/pfet.sym} 480 720 0 0 {name=NP2d model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 460 720 0 0 {name=l419 lab=pgate}
C {lab_pin.sym} 500 720 0 1 {name=l420 lab=vdd}
C {lab_pin.sym} 500 690 0 1 {name=l421 lab=sdiode}
C {lab_pin.sym} 500 750 0 1 {name=l422 lab=pgate}
C {asap7/pfet.sym} 640 720 0 0 {name=NP2e model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 620 720 0 0 {name=l423 lab=pgate}
C {lab_pin.sym} 660 720 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 660 690 0 1 {name=l425 lab=sdiode}
C {lab_pin.sym} 660 750 0 1 {name=l426 lab=pgate}
C {asap7/pfet.sym} 800 720 0 0 {name=NP2f model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 780 720 0 0 {name=l427 lab=pgate}
C {lab_pin.sym} 820 720 0 1 {name=l428 lab=vdd}
C {lab_pin.sym} 820 690 0 1 {name=l429 lab=sdiode}
C {lab_pin.sym} 820 750 0 1 {name=l430 lab=pgate}
C {asap7/pfet.sym} 960 720 0 0 {name=NP2g model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 940 720 0 0 {name=l431 lab=pgate}
C {lab_pin.sym} 980 720 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 980 690 0 1 {name=l433 lab=sdiode}
C {lab_pin.sym} 980 750 0 1 {name=l434 lab=pgate}
C {asap7/pfet.sym} 1120 720 0 0 {name=NP2h model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1100 720 0 0 {name=l435 lab=pgate}
C {lab_pin.sym} 1140 720 0 1 {name=l436 lab=vdd}
C {lab_pin.sym} 1140 690 0 1 {name=l437 lab=sdiode}
C {lab_pin.sym} 1140 750 0 1 {name=l438 lab=pgate}
C {asap7/pfet.sym} 1280 720 0 0 {name=NP2i model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1260 720 0 0 {name=l439 lab=pgate}
C {lab_pin.sym} 1300 720 0 1 {name=l440 lab=vdd}
C {lab_pin.sym} 1300 690 0 1 {name=l441 lab=sdiode}
C {lab_pin.sym} 1300 750 0 1 {name=l442 lab=pgate}
C {asap7/pfet.sym} 1440 720 0 0 {name=NP2j model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1420 720 0 0 {name=l443 lab=pgate}
C {lab_pin.sym} 1460 720 0 1 {name=l444 lab=vdd}
C {lab_pin.sym} 1460 690 0 1 {name=l445 lab=sdiode}
C {lab_pin.sym} 1460 750 0 1 {name=l446 lab=pgate}
C {asap7/pfet.sym} 1600 720 0 0 {name=NP2k model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1580 720 0 0 {name=l447 lab=pgate}
C {lab_pin.sym} 1620 720 0 1 {name=l448 lab=vdd}
C {lab_pin.sym} 1620 690 0 1 {name=l449 lab=sdiode}
C {lab_pin.sym} 1620 750 0 1 {name=l450 lab=pgate}
C {asap7/pfet.sym} 1760 720 0 0 {name=NP2l model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1740 720 0 0 {name=l451 lab=pgate}
C {lab_pin.sym} 1780 720 0 1 {name=l452 lab=vdd}
C {lab_pin.sym} 1780 690 0 1 {name=l453 lab=sdiode}
C {lab_pin.sym} 1780 750 0 1 {name=l454 lab=pgate}
C {asap7/pfet.sym} 1920 720 0 0 {name=NP2m model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1900 720 0 0 {name=l455 lab=pgate}
C {lab_pin.sym} 1940 720 0 1 {name=l456 lab=vdd}
C {lab_pin.sym} 1940 690 0 1 {name=l457 lab=sdiode}
C {lab_pin.sym} 1940 750 0 1 {name=l458 lab=pgate}
C {asap7/pfet.sym} 2080 720 0 0 {name=NP2n model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 2060 720 0 0 {name=l459 lab=pgate}
C {lab_pin.sym} 2100 720 0 1 {name=l460 lab=vdd}
C {lab_pin.sym} 2100 690 0 1 {name=l461 lab=sdiode}
C {lab_pin.sym} 2100 750 0 1 {name=l462 lab=pgate}
C {asap7/pfet.sym} 2240 720 0 0 {name=NP2o model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 2220 720 0 0 {name=l463 lab=pgate}
C {lab_pin.sym} 2260 720 0 1 {name=l464 lab=vdd}
C {lab_pin.sym} 2260 690 0 1 {name=l465 lab=sdiode}
C {lab_pin.sym} 2260 750 0 1 {name=l466 lab=pgate}
C {asap7/pfet.sym} 2400 720 0 0 {name=NP2p model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 2380 720 0 0 {name=l467 lab=pgate}
C {lab_pin.sym} 2420 720 0 1 {name=l468 lab=vdd}
C {lab_pin.sym} 2420 690 0 1 {name=l469 lab=sdiode}
C {lab_pin.sym} 2420 750 0 1 {name=l470 lab=pgate}
C {asap7/pfet.sym} 0 880 0 0 {name=NPCa model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} -20 880 0 0 {name=l471 lab=pmirror}
C {lab_pin.sym} 20 880 0 1 {name=l472 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l473 lab=sicp}
C {lab_pin.sym} 20 910 0 1 {name=l474 lab=icp}
C {asap7/pfet.sym} 160 880 0 0 {name=NPCb model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 140 880 0 0 {name=l475 lab=pmirror}
C {lab_pin.sym} 180 880 0 1 {name=l476 lab=vdd}
C {lab_pin.sym} 180 850 0 1 {name=l477 lab=sicp}
C {lab_pin.sym} 180 910 0 1 {name=l478 lab=icp}
C {asap7/pfet.sym} 320 880 0 0 {name=NPCc model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 300 880 0 0 {name=l479 lab=pmirror}
C {lab_pin.sym} 340 880 0 1 {name=l480 lab=vdd}
C {lab_pin.sym} 340 850 0 1 {name=l481 lab=sicp}
C {lab_pin.sym} 340 910 0 1 {name=l482 lab=icp}
C {asap7/pfet.sym} 480 880 0 0 {name=NPCd model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 460 880 0 0 {name=l483 lab=pmirror}
C {lab_pin.sym} 500 880 0 1 {name=l484 lab=vdd}
C {lab_pin.sym} 500 850 0 1 {name=l485 lab=sicp}
C {lab_pin.sym} 500 910 0 1 {name=l486 lab=icp}
C {asap7/pfet.sym} 640 880 0 0 {name=NPCe model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 620 880 0 0 {name=l487 lab=pmirror}
C {lab_pin.sym} 660 880 0 1 {name=l488 lab=vdd}
C {lab_pin.sym} 660 850 0 1 {name=l489 lab=sicp}
C {lab_pin.sym} 660 910 0 1 {name=l490 lab=icp}
C {asap7/pfet.sym} 800 880 0 0 {name=NPCf model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 780 880 0 0 {name=l491 lab=pmirror}
C {lab_pin.sym} 820 880 0 1 {name=l492 lab=vdd}
C {lab_pin.sym} 820 850 0 1 {name=l493 lab=sicp}
C {lab_pin.sym} 820 910 0 1 {name=l494 lab=icp}
C {asap7/pfet.sym} 960 880 0 0 {name=NPCg model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 940 880 0 0 {name=l495 lab=pmirror}
C {lab_pin.sym} 980 880 0 1 {name=l496 lab=vdd}
C {lab_pin.sym} 980 850 0 1 {name=l497 lab=sicp}
C {lab_pin.sym} 980 910 0 1 {name=l498 lab=icp}
C {asap7/pfet.sym} 1120 880 0 0 {name=NPCh model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1100 880 0 0 {name=l499 lab=pmirror}
C {lab_pin.sym} 1140 880 0 1 {name=l500 lab=vdd}
C {lab_pin.sym} 1140 850 0 1 {name=l501 lab=sicp}
C {lab_pin.sym} 1140 910 0 1 {name=l502 lab=icp}
C {asap7/pfet.sym} 1280 880 0 0 {name=NPCi model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1260 880 0 0 {name=l503 lab=pmirror}
C {lab_pin.sym} 1300 880 0 1 {name=l504 lab=vdd}
C {lab_pin.sym} 1300 850 0 1 {name=l505 lab=sicp}
C {lab_pin.sym} 1300 910 0 1 {name=l506 lab=icp}
C {asap7/pfet.sym} 1440 880 0 0 {name=NPCj model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1420 880 0 0 {name=l507 lab=pmirror}
C {lab_pin.sym} 1460 880 0 1 {name=l508 lab=vdd}
C {lab_pin.sym} 1460 850 0 1 {name=l509 lab=sicp}
C {lab_pin.sym} 1460 910 0 1 {name=l510 lab=icp}
C {asap7/pfet.sym} 1600 880 0 0 {name=NPCk model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1580 880 0 0 {name=l511 lab=pmirror}
C {lab_pin.sym} 1620 880 0 1 {name=l512 lab=vdd}
C {lab_pin.sym} 1620 850 0 1 {name=l513 lab=sicp}
C {lab_pin.sym} 1620 910 0 1 {name=l514 lab=icp}
C {asap7/pfet.sym} 1760 880 0 0 {name=NPCl model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1740 880 0 0 {name=l515 lab=pmirror}
C {lab_pin.sym} 1780 880 0 1 {name=l516 lab=vdd}
C {lab_pin.sym} 1780 850 0 1 {name=l517 lab=sicp}
C {lab_pin.sym} 1780 910 0 1 {name=l518 lab=icp}
C {asap7/pfet.sym} 1920 880 0 0 {name=NPCm model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 1900 880 0 0 {name=l519 lab=pmirror}
C {lab_pin.sym} 1940 880 0 1 {name=l520 lab=vdd}
C {lab_pin.sym} 1940 850 0 1 {name=l521 lab=sicp}
C {lab_pin.sym} 1940 910 0 1 {name=l522 lab=icp}
C {asap7/pfet.sym} 2080 880 0 0 {name=NPCn model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 2060 880 0 0 {name=l523 lab=pmirror}
C {lab_pin.sym} 2100 880 0 1 {name=l524 lab=vdd}
C {lab_pin.sym} 2100 850 0 1 {name=l525 lab=sicp}
C {lab_pin.sym} 2100 910 0 1 {name=l526 lab=icp}
C {asap7/pfet.sym} 2240 880 0 0 {name=NPCo model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 2220 880 0 0 {name=l527 lab=pmirror}
C {lab_pin.sym} 2260 880 0 1 {name=l528 lab=vdd}
C {lab_pin.sym} 2260 850 0 1 {name=l529 lab=sicp}
C {lab_pin.sym} 2260 910 0 1 {name=l530 lab=icp}
C {asap7/pfet.sym} 2400 880 0 0 {name=NPCp model=pmos_slvt l=84n nfin=1}
C {lab_pin.sym} 2380 880 0 0 {name=l531 lab=pmirror}
C {lab_pin.sym} 2420 880 0 1 {name=l532 lab=vdd}
C {lab_pin.sym} 2420 850 0 1 {name=l533 lab=sicp}
C {lab_pin.sym} 2420 910 0 1 {name=l534 lab=icp}
T {four 4-fin units, 16 fins as the diode} 0 1000 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1060 0 0 {name=NPAa model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} -20 1060 0 0 {name=l535 lab=pmirror}
C {lab_pin.sym} 20 1060 0 1 {name=l536 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l537 lab=samp}
C {lab_pin.sym} 20 1090 0 1 {name=l538 lab=iamp}
C {asap7/pfet.sym} 160 1060 0 0 {name=NPAb model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 140 1060 0 0 {name=l539 lab=pmirror}
C {lab_pin.sym} 180 1060 0 1 {name=l540 lab=vdd}
C {lab_pin.sym} 180 1030 0 1 {name=l541 lab=samp}
C {lab_pin.sym} 180 1090 0 1 {name=l542 lab=iamp}
C {asap7/pfet.sym} 320 1060 0 0 {name=NPAc model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 300 1060 0 0 {name=l543 lab=pmirror}
C {lab_pin.sym} 340 1060 0 1 {name=l544 lab=vdd}
C {lab_pin.sym} 340 1030 0 1 {name=l545 lab=samp}
C {lab_pin.sym} 340 1090 0 1 {name=l546 lab=iamp}
C {asap7/pfet.sym} 480 1060 0 0 {name=NPAd model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 460 1060 0 0 {name=l547 lab=pmirror}
C {lab_pin.sym} 500 1060 0 1 {name=l548 lab=vdd}
C {lab_pin.sym} 500 1030 0 1 {name=l549 lab=samp}
C {lab_pin.sym} 500 1090 0 1 {name=l550 lab=iamp}
T {12.6k on a four-unit branch, 50 mv at tt, -40 c: the same drop on every branch, and the most
that m2 and the pump's diode leave at ss, 125 c} 0 1180 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 1260 0 0 {name=Rdiode value=12.6k}
C {lab_pin.sym} 0 1230 0 1 {name=l551 lab=vdd}
C {lab_pin.sym} 0 1290 0 1 {name=l552 lab=sdiode}
C {asap7/res.sym} 160 1260 0 0 {name=Ricp value=12.6k}
C {lab_pin.sym} 160 1230 0 1 {name=l553 lab=vdd}
C {lab_pin.sym} 160 1290 0 1 {name=l554 lab=sicp}
C {asap7/res.sym} 320 1260 0 0 {name=Ramp value=12.6k}
C {lab_pin.sym} 320 1230 0 1 {name=l555 lab=vdd}
C {lab_pin.sym} 320 1290 0 1 {name=l556 lab=samp}
C {asap7/cwire.sym} 480 1260 0 0 {name=CW11}
C {lab_pin.sym} 480 1250 0 1 {name=l557 lab=score}
C {lab_pin.sym} 480 1270 0 1 {name=l558 lab=vss}
C {asap7/cwire.sym} 600 1260 0 0 {name=CW12}
C {lab_pin.sym} 600 1250 0 1 {name=l559 lab=sdiode}
C {lab_pin.sym} 600 1270 0 1 {name=l560 lab=vss}
C {asap7/cwire.sym} 720 1260 0 0 {name=CW13}
C {lab_pin.sym} 720 1250 0 1 {name=l561 lab=sicp}
C {lab_pin.sym} 720 1270 0 1 {name=l562 lab=vss}
C {asap7/cwire.sym} 840 1260 0 0 {name=CW14}
C {lab_pin.sym} 840 1250 0 1 {name=l563 lab=samp}
C {lab_pin.sym} 840 1270 0 1 {name=l564 lab=vss}
T {i = f * csw * v(tail), 8-fin switches settle csw within a phase at ss} 0 1520 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1600 0 0 {name=NMS1 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} -20 1600 0 0 {name=l125 lab=phi1}
C {lab_pin.sym} 20 1600 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 1570 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 20 1630 0 1 {name=l128 lab=swcap}
C {asap7/nfet.sym} 160 1600 0 0 {name=NMS2 model=nmos_rvt l=21n nfin=8}
C {lab_pin.sym} 140 1600 0 0 {name=l129 lab=phi2}
C {lab_pin.sym} 180 1600 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 180 1570 0 1 {name=l131 lab=swcap}
C {lab_pin.sym} 180 1630 0 1 {name=l132 lab=vss}
C {asap7/cap.sym} 320 1600 0 0 {name=Csw value=180f}
C {lab_pin.sym} 320 1570 0 1 {name=l133 lab=swcap}
C {lab_pin.sym} 320 1630 0 1 {name=l134 lab=vss}
T {holds tail between transfers, small enough to settle in 50 ns} 0 1760 0 0 0.2 0.2 {}
C {asap7/cap.sym} 0 1840 0 0 {name=Ctail value=500f}
C {lab_pin.sym} 0 1810 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 0 1870 0 1 {name=l136 lab=vss}
T {phi2 = nor(ref, phi1), the 42n pull-up holds phi1 back until phi2 is low} 0 2000 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2080 0 0 {name=NMI1 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} -20 2080 0 0 {name=l137 lab=ref}
C {lab_pin.sym} 20 2080 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 20 2050 0 1 {name=l139 lab=refb}
C {lab_pin.sym} 20 2110 0 1 {name=l140 lab=vss}
C {asap7/pfet.sym} 160 2080 0 0 {name=NPI1 model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} 140 2080 0 0 {name=l141 lab=ref}
C {lab_pin.sym} 180 2080 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 180 2050 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 180 2110 0 1 {name=l144 lab=refb}
C {asap7/nfet.sym} 320 2080 0 0 {name=NMI2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 300 2080 0 0 {name=l145 lab=refb}
C {lab_pin.sym} 340 2080 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 340 2050 0 1 {name=l147 lab=phi1}
C {lab_pin.sym} 340 2110 0 1 {name=l148 lab=vss}
C {asap7/pfet.sym} 480 2080 0 0 {name=NPI2 model=pmos_rvt l=42n nfin=1}
C {lab_pin.sym} 460 2080 0 0 {name=l149 lab=refb}
C {lab_pin.sym} 500 2080 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 500 2050 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 500 2110 0 1 {name=l152 lab=phi1}
C {asap7/nfet.sym} 640 2080 0 0 {name=NMN1 model=nmos_rvt l=21n nfin=3}
C {lab_pin.sym} 620 2080 0 0 {name=l153 lab=ref}
C {lab_pin.sym} 660 2080 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 660 2050 0 1 {name=l155 lab=phi2}
C {lab_pin.sym} 660 2110 0 1 {name=l156 lab=vss}
C {asap7/nfet.sym} 800 2080 0 0 {name=NMN2 model=nmos_rvt l=21n nfin=1}
C {lab_pin.sym} 780 2080 0 0 {name=l157 lab=phi1}
C {lab_pin.sym} 820 2080 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 820 2050 0 1 {name=l159 lab=phi2}
C {lab_pin.sym} 820 2110 0 1 {name=l160 lab=vss}
C {asap7/pfet.sym} 960 2080 0 0 {name=NPN1 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 940 2080 0 0 {name=l161 lab=ref}
C {lab_pin.sym} 980 2080 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 980 2050 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 980 2110 0 1 {name=l164 lab=phi2_stack}
C {asap7/pfet.sym} 1120 2080 0 0 {name=NPN2 model=pmos_rvt l=21n nfin=2}
C {lab_pin.sym} 1100 2080 0 0 {name=l165 lab=phi1}
C {lab_pin.sym} 1140 2080 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1140 2050 0 1 {name=l167 lab=phi2_stack}
C {lab_pin.sym} 1140 2110 0 1 {name=l168 lab=phi2}
T {6 ns filter keeps the transfer ripple off the outputs} 0 2240 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 2320 0 0 {name=Rmirror value=30k}
C {lab_pin.sym} 0 2290 0 1 {name=l169 lab=pgate}
C {lab_pin.sym} 0 2350 0 1 {name=l170 lab=pmirror}
C {asap7/cap.sym} 160 2320 0 0 {name=Cmirror value=200f}
C {lab_pin.sym} 160 2290 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 160 2350 0 1 {name=l172 lab=pmirror}
T {en low lifts pgate} 0 2480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2560 0 0 {name=NPE model=pmos_rvt l=21n nfin=1}
C {lab_pin.sym} -20 2560 0 0 {name=l173 lab=en}
C {lab_pin.sym} 20 2560 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 20 2530 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 20 2590 0 1 {name=l176 lab=pgate}
T {start-up, released once the lvt detector sees ngate; 84n kick limits the surge} 0 2720 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 2800 0 0 {name=Rkick value=2000k}
C {lab_pin.sym} 0 2770 0 1 {name=l177 lab=en}
C {lab_pin.sym} 0 2830 0 1 {name=l178 lab=kick}
C {asap7/nfet.sym} 160 2800 0 0 {name=NMD model=nmos_lvt l=21n nfin=4}
C {lab_pin.sym} 140 2800 0 0 {name=l179 lab=ngate}
C {lab_pin.sym} 180 2800 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 180 2770 0 1 {name=l181 lab=kick}
C {lab_pin.sym} 180 2830 0 1 {name=l182 lab=vss}
C {asap7/nfet.sym} 320 2800 0 0 {name=NMK model=nmos_rvt l=84n nfin=1}
C {lab_pin.sym} 300 2800 0 0 {name=l183 lab=kick}
C {lab_pin.sym} 340 2800 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 340 2770 0 1 {name=l185 lab=pgate}
C {lab_pin.sym} 340 2830 0 1 {name=l186 lab=vss}
T {wire load} 0 2960 0 0 0.2 0.2 {}
C {asap7/cwire.sym} 0 3040 0 0 {name=CW1}
C {lab_pin.sym} 0 3030 0 1 {name=l187 lab=kick}
C {lab_pin.sym} 0 3050 0 1 {name=l188 lab=vss}
C {asap7/cwire.sym} 120 3040 0 0 {name=CW2}
C {lab_pin.sym} 120 3030 0 1 {name=l189 lab=ngate}
C {lab_pin.sym} 120 3050 0 1 {name=l190 lab=vss}
C {asap7/cwire.sym} 240 3040 0 0 {name=CW3}
C {lab_pin.sym} 240 3030 0 1 {name=l191 lab=pgate}
C {lab_pin.sym} 240 3050 0 1 {name=l192 lab=vss}
C {asap7/cwire.sym} 360 3040 0 0 {name=CW4}
C {lab_pin.sym} 360 3030 0 1 {name=l193 lab=phi1}
C {lab_pin.sym} 360 3050 0 1 {name=l194 lab=vss}
C {asap7/cwire.sym} 480 3040 0 0 {name=CW5}
C {lab_pin.sym} 480 3030 0 1 {name=l195 lab=phi2}
C {lab_pin.sym} 480 3050 0 1 {name=l196 lab=vss}
C {asap7/cwire.sym} 600 3040 0 0 {name=CW6}
C {lab_pin.sym} 600 3030 0 1 {name=l197 lab=phi2_stack}
C {lab_pin.sym} 600 3050 0 1 {name=l198 lab=vss}
C {asap7/cwire.sym} 720 3040 0 0 {name=CW7}
C {lab_pin.sym} 720 3030 0 1 {name=l199 lab=pmirror}
C {lab_pin.sym} 720 3050 0 1 {name=l200 lab=vss}
C {asap7/cwire.sym} 840 3040 0 0 {name=CW8}
C {lab_pin.sym} 840 3030 0 1 {name=l201 lab=refb}
C {lab_pin.sym} 840 3050 0 1 {name=l202 lab=vss}
C {asap7/cwire.sym} 960 3040 0 0 {name=CW9}
C {lab_pin.sym} 960 3030 0 1 {name=l203 lab=swcap}
C {lab_pin.sym} 960 3050 0 1 {name=l204 lab=vss}
C {asap7/cwire.sym} 1080 3040 0 0 {name=CW10}
C {lab_pin.sym} 1080 3030 0 1 {name=l205 lab=tail}
C {lab_pin.sym} 1080 3050 0 1 {name=l206 lab=vss}
T {delay-line tail feed, six 4-fin units (7.5 ua at 25 c), 8.4k for the same drop} 0 3290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3400 0 0 {name=NPLa model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} -20 3400 0 0 {name=l565 lab=pmirror}
C {lab_pin.sym} 20 3400 0 1 {name=l566 lab=vdd}
C {lab_pin.sym} 20 3370 0 1 {name=l567 lab=sline}
C {lab_pin.sym} 20 3430 0 1 {name=l568 lab=iline}
C {asap7/pfet.sym} 160 3400 0 0 {name=NPLb model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 140 3400 0 0 {name=l569 lab=pmirror}
C {lab_pin.sym} 180 3400 0 1 {name=l570 lab=vdd}
C {lab_pin.sym} 180 3370 0 1 {name=l571 lab=sline}
C {lab_pin.sym} 180 3430 0 1 {name=l572 lab=iline}
C {asap7/pfet.sym} 320 3400 0 0 {name=NPLc model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 300 3400 0 0 {name=l573 lab=pmirror}
C {lab_pin.sym} 340 3400 0 1 {name=l574 lab=vdd}
C {lab_pin.sym} 340 3370 0 1 {name=l575 lab=sline}
C {lab_pin.sym} 340 3430 0 1 {name=l576 lab=iline}
C {asap7/pfet.sym} 480 3400 0 0 {name=NPLd model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 460 3400 0 0 {name=l577 lab=pmirror}
C {lab_pin.sym} 500 3400 0 1 {name=l578 lab=vdd}
C {lab_pin.sym} 500 3370 0 1 {name=l579 lab=sline}
C {lab_pin.sym} 500 3430 0 1 {name=l580 lab=iline}
C {asap7/pfet.sym} 640 3400 0 0 {name=NPLe model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 620 3400 0 0 {name=l581 lab=pmirror}
C {lab_pin.sym} 660 3400 0 1 {name=l582 lab=vdd}
C {lab_pin.sym} 660 3370 0 1 {name=l583 lab=sline}
C {lab_pin.sym} 660 3430 0 1 {name=l584 lab=iline}
C {asap7/pfet.sym} 800 3400 0 0 {name=NPLf model=pmos_slvt l=84n nfin=4}
C {lab_pin.sym} 780 3400 0 0 {name=l585 lab=pmirror}
C {lab_pin.sym} 820 3400 0 1 {name=l586 lab=vdd}
C {lab_pin.sym} 820 3370 0 1 {name=l587 lab=sline}
C {lab_pin.sym} 820 3430 0 1 {name=l588 lab=iline}
C {asap7/res.sym} 960 3400 0 0 {name=Rline value=8.4k}
C {lab_pin.sym} 960 3370 0 1 {name=l589 lab=vdd}
C {lab_pin.sym} 960 3430 0 1 {name=l590 lab=sline}
C {asap7/cwire.sym} 1120 3400 0 0 {name=CW15}
C {lab_pin.sym} 1120 3390 0 1 {name=l591 lab=sline}
C {lab_pin.sym} 1120 3410 0 1 {name=l592 lab=vss}
T {preset level, 4/7 of the supply: a ratio with no process or temperature
term. 3.4 k thevenin presets c_int within the 48-cycle preset} 0 3130 0 0 0.2 0.2 {}
C {asap7/res.sym} 0 3640 0 0 {name=Rtop value=6k}
C {lab_pin.sym} 0 3610 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3670 0 1 {name=l232 sig_type=std_logic lab=vpre}
C {asap7/res.sym} 160 3640 0 0 {name=Rbot value=8k}
C {lab_pin.sym} 160 3610 0 1 {name=l233 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 160 3670 0 1 {name=l234 sig_type=std_logic lab=vss}
C {asap7/cwire.sym} 320 3640 0 0 {name=CWL}
C {lab_pin.sym} 320 3630 0 0 {name=l235 sig_type=std_logic lab=iline}
C {lab_pin.sym} 320 3650 0 0 {name=l236 sig_type=std_logic lab=vss}
