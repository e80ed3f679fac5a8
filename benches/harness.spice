* sampler bench environment

* SOURCE is an ideal pulse, high to sample. Start it high, because with CLK
* low at the operating point the clock gate's latch has no unique solution at
* ss. The kit inverters run on the bench's own supply VDDCLK so that the clock
* driver's current is not the macro's. HOLDEN closes the ADC switch while CLK
* is low.
.subckt clock_driver SOURCE CLK HOLDEN HOLDENB VDDCLK VSS
xfirst clkb SOURCE VDDCLK VSS sg13g2_inv_2
xsecond CLK clkb VDDCLK VSS sg13g2_inv_4
xthird HOLDEN CLK VDDCLK VSS sg13g2_inv_2
xfourth HOLDENB HOLDEN VDDCLK VSS sg13g2_inv_2
.ends

* The ADC capacitor keeps the previous sample through ph1, as the ADC's would.
* The 10 GOhm leak gives the held node a DC path, without which the operating
* point fails at ss_1v14_m40c; it moves the held value by at most 20 uV in
* a clock period.
.subckt adc_load OUT HOLDEN HOLDENB VDD VSS
xswitch OUT held HOLDEN HOLDENB VDD VSS tgate wn=4u wp=8u l=0.13u
xcap held VSS cap_cmim w=25.84u l=25.84u
rleak held VSS 10G
.ends

.subckt reference LEVEL OUT VSS
rsource LEVEL OUT 1k
csource OUT VSS 10p
.ends

* INP_LEVEL and INN_LEVEL are ideal input levels, CLOCK an ideal pulse, high
* to sample; the macro sees them through the source impedance and drivers.
.subckt environment CLOCK INP_LEVEL INN_LEVEL INP INN VCMI VCMO CLK OUTP OUTN VDDCLK VSS
rinp INP_LEVEL INP 500
rinn INN_LEVEL INN 500
vcmi_level cmi_level VSS 0.56
vcmo_level cmo_level VSS {vdd/2}
xcmi cmi_level VCMI VSS reference
xcmo cmo_level VCMO VSS reference
xclock CLOCK CLK holden holdenb VDDCLK VSS clock_driver
xloadp OUTP holden holdenb VDDCLK VSS adc_load
xloadn OUTN holden holdenb VDDCLK VSS adc_load
.ends

* Start the clock generator's non-overlap latch from its power-down state.
* Without these guesses the operating point fails at ss_1v14_m40c even with
* the clock high.
.nodeset v(xdut.xclock.req1)=1.2 v(xdut.xclock.req2)=0 v(xdut.xclock.start1b)=0
+ v(xdut.xclock.start2b)=1.2 v(xdut.xclock.done1)=0 v(xdut.xclock.done2)=1.2
