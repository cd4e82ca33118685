offset: zvs_sensor and strongarm against a stepped switch node
* --------------------------------------------------------------
* offset.sp
* Sensor and comparator offset referred to sw
* --------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../build/netlist/zvs_sensor.spice
.include ../build/netlist/strongarm.spice

.param vdd     = 1.2
.param per     = {1/1.4e9}
.param ton     = 250p
.param vtarget = 40m
.param ratio   = 0.25
.param low     = -0.1100
.param step    = 0.0020
.param tstep0  = 6396.29p

* --------------------------------------------------------------
* Supplies
* --------------------------------------------------------------
Vsupply  vdd_src 0    {vdd}
Rsupply  vdd_src vdd  0.5
Vground  vss     0    0
Vref     vref_src 0   {vtarget*ratio}
Rref     vref_src vref 50

* --------------------------------------------------------------
* Switch node: 2 V off-time, stepped level around turn-on
* --------------------------------------------------------------
* The level is flat for 80 ps before the hold instant, so the figure
* leaves out the sampler's tracking lag on a sloped switch node.
Vpulse   sw_src  sw_mid PULSE(0 2.0 {ton+357p-25p} 50p 50p 202.86p {per})
Vstair   sw_mid  0      PWL(
+ 0.00p -0.1100 6396.29p -0.1100 6416.29p -0.1080 7110.57p -0.1080 7130.57p -0.1060 7824.86p -0.1060
+ 7844.86p -0.1040 8539.14p -0.1040 8559.14p -0.1020 9253.43p -0.1020 9273.43p -0.1000
+ 9967.71p -0.1000 9987.71p -0.0980 10682.00p -0.0980 10702.00p -0.0960 11396.29p -0.0960
+ 11416.29p -0.0940 12110.57p -0.0940 12130.57p -0.0920 12824.86p -0.0920 12844.86p -0.0900
+ 13539.14p -0.0900 13559.14p -0.0880 14253.43p -0.0880 14273.43p -0.0860 14967.71p -0.0860
+ 14987.71p -0.0840 15682.00p -0.0840 15702.00p -0.0820 16396.29p -0.0820 16416.29p -0.0800
+ 17110.57p -0.0800 17130.57p -0.0780 17824.86p -0.0780 17844.86p -0.0760 18539.14p -0.0760
+ 18559.14p -0.0740 19253.43p -0.0740 19273.43p -0.0720 19967.71p -0.0720 19987.71p -0.0700
+ 20682.00p -0.0700 20702.00p -0.0680 21396.29p -0.0680 21416.29p -0.0660 22110.57p -0.0660
+ 22130.57p -0.0640 22824.86p -0.0640 22844.86p -0.0620 23539.14p -0.0620 23559.14p -0.0600
+ 24253.43p -0.0600 24273.43p -0.0580 24967.71p -0.0580 24987.71p -0.0560 25682.00p -0.0560
+ 25702.00p -0.0540 26396.29p -0.0540 26416.29p -0.0520 27110.57p -0.0520 27130.57p -0.0500
+ 27824.86p -0.0500 27844.86p -0.0480 28539.14p -0.0480 28559.14p -0.0460 29253.43p -0.0460
+ 29273.43p -0.0440 29967.71p -0.0440 29987.71p -0.0420 30682.00p -0.0420 30702.00p -0.0400
+ 31396.29p -0.0400 31416.29p -0.0380 32110.57p -0.0380 32130.57p -0.0360 32824.86p -0.0360
+ 32844.86p -0.0340 33539.14p -0.0340 33559.14p -0.0320 34253.43p -0.0320 34273.43p -0.0300
+ 34967.71p -0.0300 34987.71p -0.0280 35682.00p -0.0280 35702.00p -0.0260 36396.29p -0.0260
+ 36416.29p -0.0240 37110.57p -0.0240 37130.57p -0.0220 37824.86p -0.0220 37844.86p -0.0200
+ 38539.14p -0.0200 38559.14p -0.0180 39253.43p -0.0180 39273.43p -0.0160 39967.71p -0.0160
+ 39987.71p -0.0140 40682.00p -0.0140 40702.00p -0.0120 41396.29p -0.0120 41416.29p -0.0100
+ 42110.57p -0.0100 42130.57p -0.0080 42824.86p -0.0080 42844.86p -0.0060 43539.14p -0.0060
+ 43559.14p -0.0040 44253.43p -0.0040 44273.43p -0.0020 44967.71p -0.0020 44987.71p 0.0000
+ 45682.00p 0.0000 45702.00p 0.0020 46396.29p 0.0020 46416.29p 0.0040 47110.57p 0.0040
+ 47130.57p 0.0060 47824.86p 0.0060 47844.86p 0.0080 48539.14p 0.0080 48559.14p 0.0100
+ 49253.43p 0.0100 49273.43p 0.0120 49967.71p 0.0120 49987.71p 0.0140 50682.00p 0.0140
+ 50702.00p 0.0160 51396.29p 0.0160 51416.29p 0.0180 52110.57p 0.0180 52130.57p 0.0200
+ 52824.86p 0.0200 52844.86p 0.0220 53539.14p 0.0220 53559.14p 0.0240 54253.43p 0.0240
+ 54273.43p 0.0260 54967.71p 0.0260 54987.71p 0.0280 55682.00p 0.0280 55702.00p 0.0300
+ 56396.29p 0.0300 56416.29p 0.0320 57110.57p 0.0320 57130.57p 0.0340 57824.86p 0.0340
+ 57844.86p 0.0360 58539.14p 0.0360 58559.14p 0.0380 59253.43p 0.0380 59273.43p 0.0400
+ 59967.71p 0.0400 59987.71p 0.0420 60682.00p 0.0420 60702.00p 0.0440 61396.29p 0.0440
+ 61416.29p 0.0460 62110.57p 0.0460 62130.57p 0.0480 62824.86p 0.0480 62844.86p 0.0500
+ 63539.14p 0.0500 63559.14p 0.0520 64253.43p 0.0520 64273.43p 0.0540 64967.71p 0.0540
+ 64987.71p 0.0560 65682.00p 0.0560 65702.00p 0.0580 66396.29p 0.0580 66416.29p 0.0600
+ 67110.57p 0.0600 67130.57p 0.0620 67824.86p 0.0620 67844.86p 0.0640 68539.14p 0.0640
+ 68559.14p 0.0660 69253.43p 0.0660 69273.43p 0.0680 69967.71p 0.0680 69987.71p 0.0700
+ 70682.00p 0.0700 70702.00p 0.0720 71396.29p 0.0720 71416.29p 0.0740 72110.57p 0.0740
+ 72130.57p 0.0760 72824.86p 0.0760 72844.86p 0.0780 73539.14p 0.0780 73559.14p 0.0800
+ 74253.43p 0.0800 74273.43p 0.0820 74967.71p 0.0820 74987.71p 0.0840 75682.00p 0.0840
+ 75702.00p 0.0860 76396.29p 0.0860 76416.29p 0.0880 77110.57p 0.0880 77130.57p 0.0900
+ 77824.86p 0.0900 77844.86p 0.0920 78539.14p 0.0920 78559.14p 0.0940 79253.43p 0.0940
+ 79273.43p 0.0960 79967.71p 0.0960 79987.71p 0.0980 80682.00p 0.0980 80702.00p 0.1000
+ 81396.29p 0.1000 81416.29p 0.1020 82110.57p 0.1020 82130.57p 0.1040 82824.86p 0.1040
+ 82844.86p 0.1060 83539.14p 0.1060 83559.14p 0.1080 84253.43p 0.1080 84273.43p 0.1100
+ 84967.71p 0.1100 84987.71p 0.1120 85682.00p 0.1120 85702.00p 0.1140 86396.29p 0.1140
+ 86416.29p 0.1160 87110.57p 0.1160 87130.57p 0.1180 87824.86p 0.1180 87844.86p 0.1200
+ 88539.14p 0.1200 88559.14p 0.1220 89253.43p 0.1220 89273.43p 0.1240 89967.71p 0.1240
+ 89987.71p 0.1260 90682.00p 0.1260 90702.00p 0.1280 91396.29p 0.1280 91416.29p 0.1300
+ 92110.57p 0.1300 92130.57p 0.1320 92824.86p 0.1320 92844.86p 0.1340 93539.14p 0.1340
+ 93559.14p 0.1360 94253.43p 0.1360 94273.43p 0.1380 94967.71p 0.1380 94987.71p 0.1400
+ 95682.00p 0.1400 95702.00p 0.1420 96396.29p 0.1420 96416.29p 0.1440 97110.57p 0.1440
+ 97130.57p 0.1460 97824.86p 0.1460 97844.86p 0.1480 98539.14p 0.1480 98559.14p 0.1500
+ 99253.43p 0.1500 99273.43p 0.1520 99967.71p 0.1520 99987.71p 0.1540 100682.00p 0.1540
+ 100702.00p 0.1560 101396.29p 0.1560 101416.29p 0.1580 102110.57p 0.1580 102130.57p 0.1600
+ 102824.86p 0.1600 102844.86p 0.1620 103539.14p 0.1620 103559.14p 0.1640 104253.43p 0.1640
+ 104273.43p 0.1660 104967.71p 0.1660 104987.71p 0.1680 105682.00p 0.1680 105702.00p 0.1700
+ 106396.29p 0.1700 106416.29p 0.1720 107110.57p 0.1720 107130.57p 0.1740 107824.86p 0.1740
+ 107844.86p 0.1760 108539.14p 0.1760 108559.14p 0.1780 109253.43p 0.1780 109273.43p 0.1800
+ 109967.71p 0.1800 109987.71p 0.1820 110682.00p 0.1820 110702.00p 0.1840 111396.29p 0.1840
+ 111416.29p 0.1860 112110.57p 0.1860 112130.57p 0.1880 112824.86p 0.1880 112844.86p 0.1900)
Rsw      sw_src  sw     4

* --------------------------------------------------------------
* Driver timing
* --------------------------------------------------------------
* samp_n falls 20 ps before turn-on and rises 20 ps after turn-off; the strobe
* sits in the middle of the on-time.
Vsamp    samp_src 0 PULSE({vdd} 0 {ton-45p} 50p 50p 347p {per})
Rsamp    samp_src samp_n 50
Vstrobe  strobe_src 0 PULSE(0 {vdd} {ton+128p-25p} 50p 50p 50p {per})
Rstrobe  strobe_src strobe 50
Venable  enable_src 0 {vdd}
Renable  enable_src enable 50

* --------------------------------------------------------------
* Sensor and comparator
* --------------------------------------------------------------
Xsensor  sw vref samp_n hold_sw hold_ref vdd vss zvs_sensor
Xcompare hold_sw hold_ref strobe enable out vdd vss strongarm
Cout     out 0 5f

.csparam supply={vdd} per={per} vtarget={vtarget} low={low} step={step} tstep0={tstep0}
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
let half = supply/2
let t_check = tstep0 - 10e-12
let t_end = tstep0 + 150*per
set half = "$&half"
set t_check = "$&t_check"
set t_end = "$&t_end"
tran 10p 114.253n

* out must be low after the lowest level, rise once and stay high
let out_low = -1
let out_end = -1
let tflip = -1
meas tran out_low FIND v(out) AT=$t_check
meas tran out_end FIND v(out) AT=$t_end
meas tran tflip WHEN v(out)=$half RISE=1 FROM=$t_check
let found = (out_low gt -0.5) & (out_low lt $half) & (out_end gt $half) & (tflip gt $t_check)
if found eq 0
  echo "offset: no single flip of out inside the sweep"
else
  let level = low + step*(floor((tflip-tstep0)/per) + 1) - step/2
  let vos_mv = (level - vtarget)*1000
  let vos_abs_mv = abs(vos_mv)
  print vos_mv
  print vos_abs_mv
end
.endc
.end
