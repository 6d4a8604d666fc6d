* osage-pulse analog macro
.subckt osage_pulse_analog VDDA VSS IBIAS VSET LOP LON RST_N TRIG POL EN HOLDQ RNG1 RNG0 DONE
+ OUTP OUTN

* bias bank and tail enable
Xbias IBIAS EN HOLDQ RAMP TAILEN IBTRI IBREF IBOTA IBCORE IBS2D IBGIL IBDRV VDDA VSS bias

* references, ramp and Gaussian core
Xvref VSET VAPEX VGR VREST SEGL SEGH ISEGL ISEGH IBREF VDDA VSS vref
Xtrigen TRIG RNG1 RNG0 RST_N VAPEX VREST VTRI RAMP DONE IBTRI VDDA VSS trigen
Xptat VK VBL ISEGL ISEGH VDDA VSS ptat
Xvbota VREP VK VB IBOTA VDDA VSS vbota
Xgcore VTRI VGR VB VBL SEGL SEGH VREP IBCORE VG VGREF VDDA VSS gcore

* carrier path
Xs2d VG VGREF POL YP YN IBS2D VDDA VSS s2d
Xgilbert YP YN LOP LON MP MN IBGIL TAILEN VDDA VSS gilbert
Xdriver MP MN OUTP OUTN IBDRV TAILEN VDDA VSS driver

* estimated wire loads
* logic nets from the sequencer, about 100 um of Metal2 each
XCtrig TRIG VSS cparasitic c=15f
XCrng1 RNG1 VSS cparasitic c=15f
XCrng0 RNG0 VSS cparasitic c=15f
XCdone DONE VSS cparasitic c=15f
XCpol POL VSS cparasitic c=15f
XCen EN VSS cparasitic c=15f
XChold HOLDQ VSS cparasitic c=15f
* logic nets inside the macro
XCramp RAMP VSS cparasitic c=15f
XCsegl SEGL VSS cparasitic c=15f
XCsegh SEGH VSS cparasitic c=15f
* tail enable runs along the three carrier blocks
XCtail TAILEN VSS cparasitic c=40f
* bias lines
XCibt IBTRI VSS cparasitic c=10f
XCibr IBREF VSS cparasitic c=10f
XCibo IBOTA VSS cparasitic c=10f
XCibc IBCORE VSS cparasitic c=10f
XCibs IBS2D VSS cparasitic c=10f
XCibg IBGIL VSS cparasitic c=10f
XCibd IBDRV VSS cparasitic c=10f
* analog references and the ramp
XCapex VAPEX VSS cparasitic c=10f
XCvgr VGR VSS cparasitic c=10f
XCrest VREST VSS cparasitic c=10f
XCvtri VTRI VSS cparasitic c=20f
XCvk VK VSS cparasitic c=10f
XCvrep VREP VSS cparasitic c=10f
XCvb VB VSS cparasitic c=10f
XCvbl VBL VSS cparasitic c=10f
XCisegl ISEGL VSS cparasitic c=10f
XCisegh ISEGH VSS cparasitic c=10f
* Gaussian and carrier nets, kept short and symmetric
XCvg VG VSS cparasitic c=8f
XCvgref VGREF VSS cparasitic c=8f
XCyp YP VSS cparasitic c=8f
XCyn YN VSS cparasitic c=8f
XCmp MP VSS cparasitic c=8f
XCmn MN VSS cparasitic c=8f
.ends osage_pulse_analog
