* glosar analog top

.include glosar_comparator.spice

.subckt glosar_adc vinp vinn vref trk drive cmpclk
+ dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ tp6 tp5 tp4 tp3 tp2 tp1 tp0 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ cmp vdd vss

* Sampling switches
xswitchp vinp topp trk vdd vss glosar_bootswitch
xswitchn vinn topn trk vdd vss glosar_bootswitch

* DAC sides
xdacp topp vinp dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ trk drive vref vdd vss glosar_cdac
xdacn topn vinn dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trk drive vref vdd vss glosar_cdac

* Offset trim arrays
xtrimp topp tp6 tp5 tp4 tp3 tp2 tp1 tp0 trk vref vdd vss glosar_trimdac
xtrimn topn tn6 tn5 tn4 tn3 tn2 tn1 tn0 trk vref vdd vss glosar_trimdac

* Comparator
xcomparator topp topn cmp cmpb cmpclk vdd vss glosar_comparator

* Wire estimates between the blocks
cwire_trk trk vss 10f
cwire_cmpclk cmpclk vss 5f
cwire_cmp cmp vss 5f

.ends glosar_adc
