foyle-sampler
=============

The sampler is a fully differential switched-capacitor sample-and-hold for IHP SG13G2 that drives a 10-bit monitor ADC at 5 MS/s with a full scale of 1 V peak-to-peak differential. It samples the input on four 0.375 pF MIM units per side while CLK is high and holds it while CLK is low by flipping one, two or all four of them around an inverter-based, single-stage, fully differential folded-cascode OTA. The OTA's PMOS inputs and PMOS cascodes are DTMOS devices, each in its own n-well with its body tied to its gate, which lowers their threshold enough for a current-source tail above and below each input inverter at 1.14 V. A switched-capacitor CMFB sets the output common mode to VCMO, a constant-gm generator biases the macro from one rppd resistor, and a small sequencer wakes the macro from power-down and raises READY at the end of its wake-up sequence.

Function
--------

.. code-block:: text

             INP/INN -->[S2, ph1]--+--Cs 1p--+--[S1, ph1e]-- VCMI
                                   |         |
                                   +-[S3, ph2]-+  SUMP/SUMN
                                               |   |
                                           +---v---v---+
                     VBP VBN VBPC VBNC --->|    ota    |-----> OUTP/OUTN --> ADC
              +---------+                  | DTMOS FC  |
     PD, CLK->|sequencer|-- bias_en --> bias     ^ VCMFB
              |         |-- clk_en  --> clockgen |
              |         |-- cmfb_rst ---------> cmfb <-- VCMO
              +---------+-- READY

While CLK is high (ph1) the input charges the bottom plates of Cs through S2, the top plates sit at VCMI through S1, and S4 shorts the outputs. The early phase ph1e opens S1 about 1 ns before S2 opens, so the sample is fixed by a switch at a constant voltage. While CLK is low (ph2) S3 connects each bottom plate to its output, and the OTA drives the output to the sampled value less the static error of its finite loop gain. The held output is valid from 80 ns after CLK falls until CLK rises again.

The clock generator derives the non-overlapping phases from CLK. It is gated by the sequencer, and a stopped generator rests in ph1, with the input tracking and the outputs shorted.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 24 52

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - one supply for the analog blocks and the sequencer
   * - INP, INN
     - in
     - VCMO +/- 0.25 V each
     - differential input, 1 V peak-to-peak differential full scale
   * - OUTP, OUTN
     - out
     - VCMO +/- 0.25 V each; the common mode is still below VCMO at READY and settles over the following holds
     - held output, valid while CLK is low and READY is high (see READY)
   * - VCMI
     - in
     - 0.56 V
     - OTA input common mode
   * - VCMO
     - in
     - VDD/2
     - output common mode
   * - CLK
     - in
     - CMOS, 5 MHz, 50 % duty
     - sample while high, hold while low
   * - PD
     - in
     - CMOS, asynchronous
     - power-down while high; must be high while VDD ramps, since the macro has no power-on reset
   * - READY
     - out
     - CMOS
     - high from the first hold after the wake-up sequence; at fast, hot, low supply with an input near full scale that hold can still be outside 0.1 %, and the output is valid from the next
   * - GAIN1, GAIN0
     - in
     - CMOS, synchronous to CLK
     - hold gain, 1 at 00, 2 at 01 and 4 at 10 or 11; loaded at each rising CLK edge once awake, and gain 1 in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply VDD
     - 1.14 to 1.26 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Clock
     - 5 MHz, 50 % duty
     - hold of about 96 ns after the non-overlap
   * - Input common mode
     - VCMO +/- 25 mV
     -
   * - Input source
     - 500 Ohm per side
     - as in every bench
   * - Output load
     - 1 pF per side behind a 4u/8u transmission gate closed while CLK is low
     - the ADC's sampling capacitor, which keeps the previous sample through ph1
   * - VCMI, VCMO sources
     - 1 kOhm with 10 pF to VSS
     - as in every bench

Wake-up and power-down
----------------------

PD high puts the macro in power-down at once and asynchronously: the bias nodes go to the rails, READY falls, the clock generator stops in ph1, and the CMFB is held in reset, so both outputs sit at VCMO. PD must be high while VDD ramps.

When PD falls the bias starts at once, since bias_en is the inverse of PD. Two flip-flops on CLK synchronise the release and then open a clock gate (sg13g2_lgcp_1) in front of the state and counter flip-flops, which are the only other flip-flops and are not clocked in power-down. The sequencer then steps through the states below, one rising CLK edge each unless a count is given, and READY rises at the falling CLK edge that starts the first hold in the READY state. Every code outside the table goes to OFF at the next gated edge.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 40

   * - State
     - Code
     - clk_en
     - cmfb_rst
     - Cycles
     - What happens
   * - OFF
     - 000
     - 0
     - 1
     - 1
     - first gated edge after the synchroniser
   * - BIAS
     - 001
     - 0
     - 1
     - BIAS_CYCLES = 1
     - the bias finishes starting
   * - RESET
     - 011
     - 1
     - 1
     - 1
     - the clock generator starts with the CMFB in reset
   * - SETTLE
     - 111
     - 1
     - 0
     - SETTLE_CYCLES = 1
     - the CMFB settles
   * - READY
     - 110
     - 1
     - 0
     - until PD
     - READY rises at the next falling edge

From a release just after a rising CLK edge, READY rises 6.5 clock periods later, 1.3 us. At the corners where the wakeup bench ran, with its 0.4 V differential input, the output is within 0.1 % of its held value 80 ns into that hold; at ff, 1.14 V, 85 C with a full-scale input the first hold after READY is outside 0.1 %, and the output is within it one hold later, inside the 2 us row. The wakeup bench measures the whole of it from four releases at different phases of CLK at every corner (table below).

Electrical characteristics
--------------------------

The figures come from the whole ``.ci/run`` on commit f40d6c3 in a clean clone with an empty HOME, unless the last column names another run. That run met every spec row, caught every planted fault and ended in SIGNOFF PASS for both configurations. The least and greatest figures are over tt_1v20_27c, ss_1v14_m40c and ff_1v26_85c, with the corner that gave them, and the typical figure is tt_1v20_27c's. Extracted means the whole circuit, or the block, with the OTA core ``ota_cmfb`` as its extracted layout and the bias, sampling network and clock generator as schematics with estimated wire loads. Schematic means schematics alone, and model means the real-number model. Every noise figure is an estimate from .noise, since ngspice's devices are silent in a transient. The figures at gains 2 and 4 are in Programmable hold gain.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 8 9 7 25

   * - Parameter
     - Condition
     - Least
     - Typical
     - Greatest
     - Unit
     - Run and netlist
   * - OTA DC gain
     - outputs at VCMO
     - 59.6 (ff)
     - 60.5
     - 61.7 (ss)
     - dB
     - ota_ac, extracted; row ota_dc_gain, at least 55
   * - OTA DC gain
     - outputs at VCMO +/- 0.25 V
     - 57.7 (ff)
     - 59.6
     - 60.8 (ss)
     - dB
     - ota_ac, extracted
   * - OTA supply current
     - 
     - 172.5 (ss)
     - 284.1
     - 417.8 (ff)
     - uA
     - ota_ac, extracted
   * - Bias supply current
     - 
     - 31.5 (ss)
     - 50.8
     - 74.1 (ff)
     - uA
     - ota_ac, schematic bias
   * - Differential loop gain in hold
     - 10 kHz, gain 1
     - 45.8 (ff)
     - 48.0
     - 50.1 (ss)
     - dB
     - stability, extracted
   * - Differential loop crossover in hold
     - gain 1
     - 67.5 (tt)
     - 67.5
     - 81.3 (ss)
     - MHz
     - stability, extracted
   * - Hold phase margin, differential
     - worst of gains 1, 2 and 4
     - 65.3 (ss)
     - 76.2
     - 76.2 (tt)
     - deg
     - stability, extracted; row hold_phase_margin, at least 60
   * - Hold phase margin, common mode
     - worst of gains 1, 2 and 4
     - 98.7 (tt)
     - 98.7
     - 102.4 (ss)
     - deg
     - stability, extracted; row cm_phase_margin, at least 60
   * - Hold settling to 0.05 %
     - 1 V differential step, load holding -FS
     - 19.1 (ff)
     - 24.0
     - 31.7 (ss)
     - ns
     - settle, extracted; row hold_settling, at most 80
   * - Static gain error
     - +FS, 1 us hold
     - -0.545 (ff)
     - -0.421
     - -0.332 (ss)
     - %
     - settle, extracted
   * - Held-value INL
     - 16 levels over full scale, best-fit line
     - 0.016 (ss)
     - 0.028
     - 0.038 (ff)
     - LSB
     - function, extracted; rows function_typical, at most 0.5 (tt), and function_corners, at most 1
   * - Untrimmed output offset, sigma
     - 30 mismatch samples, tt, gain 1
     - 
     - 0.64
     - 
     - mV
     - offset, extracted; row offset_sigma, at most 4 (make mismatch on the circuit of commit f40d6c3: 0.78 over 200 samples, Crossings and mismatch)
   * - Wake-up, release to READY and output within 0.1 %
     - worst of four releases
     - 1377.0 (ff)
     - 1377.3
     - 1377.9 (ss)
     - ns
     - wakeup, extracted; row wake_up, at most 2000
   * - Supply current in power-down
     - 
     - 0.30 (ss)
     - 0.36
     - 1.89 (ff)
     - uA
     - wakeup, extracted; row power_down_current, at most 2 at ff
   * - Active power
     - 5 MS/s
     - 252.6 (ss)
     - 424.8
     - 647.3 (ff)
     - uW
     - function, extracted; row active_power, at most 450 at tt
   * - Largest DTMOS source-gate forward bias
     - wake-up with a rail in the CMFB-reset hold, full-scale steps, over-range and rail holds at gains 1, 2 and 4
     - 0.320 (ff)
     - 0.379
     - 0.437 (ss)
     - V
     - dtmos, extracted; row dtmos_forward_bias, at most 0.45
   * - Largest DTMOS source-gate voltage in the CMFB-reset hold
     - rail sample
     - 0.303 (ff)
     - 0.364
     - 0.421 (ss)
     - V
     - dtmos, extracted
   * - Largest DTMOS body current share
     - end of each in-range hold
     - 5.7e-07 (ss)
     - 0.00029
     - 0.0087 (ff)
     - %
     - dtmos, extracted; row dtmos_body_current, at most 1
   * - DTMOS body current at the largest forward bias
     - that device and instant
     - 3.3e-05 (ss)
     - 0.022
     - 0.9 (ff)
     - nA
     - dtmos, extracted
   * - Vertical PNP collector current at the largest forward bias
     - kit's pnpMPA with that device's junction area, corner temperature
     - 1.3e-05 (ss)
     - 0.017
     - 0.67 (ff)
     - nA
     - dtmos, schematic pnpMPA
   * - Bias start to 1 % of final current
     - 
     - 162 (ff)
     - 217
     - 377 (ss)
     - ns
     - bias_start, schematic; row bias_start, at most 500
   * - Sampling capacitor
     - per side
     - 1.352 (ff)
     - 1.500
     - 1.649 (ss)
     - pF
     - model bench's AC run of cap_cmim, schematic
   * - Input switch on-resistance
     - at VCMO, from the fitted conductance
     - 7.5 (ff)
     - 17.1
     - 116.6 (ss)
     - Ohm
     - model bench's switch sweep, schematic
   * - Static loop gain in hold
     - gain 1, outputs at VCMO
     - 45.8 (ff)
     - 48.0
     - 50.1 (ss)
     - dB
     - model bench, extracted
   * - Loop time constant in hold
     - gain 1, 1 / (2 pi crossover)
     - 1.96 (ss)
     - 2.36
     - 2.36 (tt)
     - ns
     - model bench, extracted
   * - Feedback factor at the loop's crossover
     - gain 1
     - 0.402 (ss)
     - 0.438
     - 0.438 (tt)
     - 
     - stability, extracted
   * - Slew rate, differential
     - gain 1
     - 62.8 (tt)
     - 62.8
     - 86.7 (ff)
     - V/us
     - model bench, from the OTA's largest output current, extracted
   * - kT/C noise of the held charge, estimate from .noise
     - gain 1
     - 103.9 (ss)
     - 132.8
     - 162.5 (ff)
     - uV rms
     - model bench, schematic
   * - OTA noise in hold, estimate from .noise
     - at the OTA's outputs, gain 1
     - 141.3 (tt)
     - 141.3
     - 155.1 (ss)
     - uV rms
     - model bench, extracted
   * - OTA noise in hold, estimate from .noise
     - at the ADC's capacitors, gain 1, less the ADC's switch
     - 42.9 (ss)
     - 82.3
     - 101.8 (ff)
     - uV rms
     - model bench, extracted
   * - Total noise on the held value, estimate from .noise
     - gain 1
     - 112.4 (ss)
     - 156.2
     - 191.8 (ff)
     - uV rms
     - model bench
   * - Model against transistors
     - largest held-value difference over a 21-sample ramp
     - 0.038 (tt)
     - 0.038
     - 0.178 (ff)
     - mV
     - model bench, model and extracted; row model_agreement, at most 1 at tt
   * - Model against transistors
     - distortion-only SNDR of 32 holds of the tone near Nyquist, difference
     - 0.06 (ss)
     - 0.20
     - 0.54 (ff)
     - dB
     - model bench, model and extracted; row model_tone_agreement, at most 1
   * - SNDR near Nyquist
     - 2.43 MHz, 0.5 V amplitude, 4096 samples, gain 1
     - 59.4 (ss)
     - 64.2
     - 64.2 (tt)
     - dB
     - model bench, model; stretch row sndr, at least 66

The sequencer's stock OpenROAD flow (flow bench) routes with 0 violations and leaves a worst setup slack of 19.40 ns (the 20 ns bound on the asynchronous PD paths) and a worst hold slack of 0.127 ns at the slow and fast Liberty corners with a 5 % derate. The logic bench counts 0 failures and the reset test 0 unknown outputs, on the RTL and on the gate netlist.

The model's INL over 1024 codes (``make linearity``) was not run on this circuit; on the model bench's runs of commit 7209bdd, before the upper fold clamps and the doubled bias, it gave 0.028 LSB at tt, 0.034 LSB at ss and 0.065 LSB at ff.

Programmable hold gain
----------------------

GAIN1 and GAIN0 set the hold gain to 1 (00), 2 (01) or 4 (10 and 11). The sequencer loads them at each rising CLK edge once awake, and PD resets the register to gain 1. The register's outputs FB1 and FB23 reach the sampling network through latches open in ph1, so a change of GAIN takes effect at the next sample phase and never during a hold. At gain G all four 0.375 pF units sample, and in hold 4 / G of them are flipped around the OTA while the bottom plates of the others go to VCMO through S5, which hands their charge to the flipped units; the input full scale is 1 V / G peak-to-peak differential, so the output's stays 1 V. The OTA runs at the same current at every gain.

The figures at gains 2 and 4 come from the gain bench in the whole ``.ci/run`` on commit f40d6c3, on the whole circuit with the extracted OTA core, and the model's from the model bench of the same run. It holds eight levels in bit-reversed order at gain 2 and at gain 4, a 1 V differential step in a stretched hold at gain 4, and two changes of gain between holds. The INL is that of the held values about their fitted line, in LSB of 1 V / 1024, and the offset is the systematic output offset of that fit.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 8 24

   * - Parameter
     - Gain
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
     - Unit
     - Run
   * - Gain error
     - 2
     - -0.81
     - -0.64
     - -1.03
     - %
     - gain bench, gain2_error_pct
   * - Gain error
     - 4
     - -1.61
     - -1.27
     - -2.01
     - %
     - gain bench, gain4_error_pct; row gain_error, at most 3 in magnitude
   * - Held-value INL
     - 2
     - 0.061
     - 0.040
     - 0.140
     - LSB
     - gain bench, gain2_inl_lsb
   * - Held-value INL
     - 4
     - 0.107
     - 0.131
     - 0.141
     - LSB
     - gain bench, gain4_inl_lsb; row gain_linearity, at most 1
   * - Settling of a 1 V step to 0.05 %
     - 4
     - 51.6
     - 70.2
     - 41.5
     - ns
     - gain bench, gain_settle_ns; row gain_settling, at most 80
   * - First hold after a change of gain, against the third
     - 1, 2
     - 0.027
     - 0.013
     - 0.030
     - %
     - gain bench, gain_change_error_pct; row gain_change, at most 0.1
   * - Systematic output offset
     - 2
     - -0.004
     - 0.003
     - 0.015
     - mV
     - gain bench, gain2_offset_mv
   * - Systematic output offset
     - 4
     - 0.016
     - 0.011
     - 0.019
     - mV
     - gain bench, gain4_offset_mv
   * - Active power
     - 2 and 4
     - 424.7
     - 252.4
     - 647.2
     - uW
     - gain bench, gain_power_uw; row gain_power, at most 450 at tt
   * - Margin of FB1 and FB23 after the fall of ph2
     - all
     - 1.31
     - 1.64
     - 1.10
     - ns
     - gain bench, gain_switch_margin_ns
   * - Static gain error, model
     - 1
     - -0.41
     - -0.34
     - -0.51
     - %
     - model bench, static_error_pct_g1, model
   * - Static gain error, model
     - 2
     - -0.81
     - -0.65
     - -1.00
     - %
     - model bench, static_error_pct_g2, model
   * - Static gain error, model
     - 4
     - -1.59
     - -1.28
     - -1.96
     - %
     - model bench, static_error_pct_g4, model
   * - Total noise on the held value, estimate from .noise
     - 1
     - 156
     - 112
     - 192
     - uV rms
     - model bench, noise_estimate_uv_g1, kT/C of the held charge and OTA noise at the ADC's capacitors
   * - Total noise on the held value, estimate from .noise
     - 2
     - 296
     - 222
     - 361
     - uV rms
     - model bench, noise_estimate_uv_g2, kT/C of the held charge and OTA noise at the ADC's capacitors
   * - Total noise on the held value, estimate from .noise
     - 4
     - 569
     - 438
     - 694
     - uV rms
     - model bench, noise_estimate_uv_g4, kT/C of the held charge and OTA noise at the ADC's capacitors
   * - SNDR near Nyquist, output full scale
     - 1
     - 64.2
     - 59.4
     - 64.1
     - dB
     - model bench, sndr_db, model with noise
   * - SNDR near Nyquist, output full scale
     - 2
     - 61.3
     - 58.9
     - 59.7
     - dB
     - model bench, sndr_gain2_db, model with noise
   * - SNDR near Nyquist, output full scale
     - 4
     - 55.8
     - 57.4
     - 54.0
     - dB
     - model bench, sndr_gain4_db, model with noise
   * - Output offset, sigma
     - 4
     - 3.42
     - 
     - 
     - mV
     - offset_gain4 bench, 100 mismatch samples, extracted; row offset_sigma_gain4, at most 4 (make mismatch_gain4 on the circuit of commit f40d6c3: 3.08 over 198 of 200 samples, Crossings and mismatch)

Crossings and mismatch
----------------------

The corners above are typical, slow and cold at low supply, and fast and hot at high supply. ``make -j4 crossings`` ran on commit a8d39e8, on an earlier circuit, and was not repeated; ``make mismatch`` ran on the circuit of commit f40d6c3. Crossings and mismatch gives their tables, the runs that timed out or stopped, and what was not repeated.

Layout
------

Only the OTA core ``ota_cmfb`` (the OTA with its switched-capacitor CMFB) is drawn. It measures 107.5 um by 117.7 um (12650 um2) and is drawn by layout/ota_cmfb.tcl with the kit's device generators. The PMOS inputs are 32 one-finger devices, each in its own n-well, in two rows of ABBA and BAAB order with a dummy well at each end of each row. The NMOS inputs, 80u/1u each, form one common-centroid row of eight 10 um fingers each, in ABBAABBA order with two fingers to a drain and a dummy finger at each end, between the halves of the N tail. The fold sources and the P tail share two interleaved rows of 10 um fingers, and the fold sinks fill two more, so that the centroids of each matched pair coincide. The cascode rows are mirrored about the centre line with end dummies, the rail-hold clamps share one n-well on VBN, the upper fold clamps sit in the substrate either side of that well on substrate ties, and the CMFB capacitors sit to the right. Magic extracts 301 MOS devices, one per finger. The bias, sampling network, clock generator and sequencer are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Pins of ota_cmfb
     - Layer
     - Edge
   * - VDD, VSS, INP, INN, OUTP, OUTN, VBP, VBN, VBPC, VBNC, VCMFB, PD
     - Metal4
     - vertical strips inside the cell
   * - VCMO, VBCM, PH1, PH1B, PH2, PH2B, RST, RSTB
     - Metal3
     - right edge

.. image:: ota_cmfb_layout.png

The sequencer goes through the kit's stock OpenROAD flow (flow/) on a 141.12 um by 147.42 um die. This places and routes it for timing and violations only; the macro has no top-level layout yet.

Model
-----

model/sampler.sv is a real-number SystemVerilog model of the whole macro, module ``sampler``, with the ports of the table above except VDD, VSS and VCMI. It includes the sequencer's own RTL (rtl/sequencer.sv, with rtl/sg13g2_lgcp_1.sv as the simulation model of the kit's clock gate), so PD and READY follow the sequencer's RTL. It compiles in Icarus Verilog 13 with ``iverilog -g2012 model/sampler.sv rtl/sequencer.sv rtl/sg13g2_lgcp_1.sv`` and a testbench; benches/model_bench.sv is an example.

While CLK is high each bottom plate tracks its input through the source resistance, the input switch and the top-plate switch in series with Cs, where the input switch's on-conductance is a parabola in the level about VCMO. The sample is taken SAMPLE_DELAY after CLK falls, with a kT/C noise sample added. From HOLD_DELAY after CLK falls the differential output slews at SLEW and then settles with the time constant TAU to the sampled value times the gain, less the static error, and an OTA noise sample is added. The static error is the integral of 1/T over the output, where the static loop gain T of the hold falls from LOOP_G1, LOOP_G2 or LOOP_G4 at zero output as an even quartic with the relative coefficients LOOP_CURVE and LOOP_QUARTIC. The output common mode is VCMO plus CM_ERROR, and OFFSET adds to the held value. Noise samples come from ``$dist_normal`` with the seed SEED, so a run repeats exactly.

The model bench (benches/model.tcl) sets the parameters of the switches, the amplifier, the loop and the noise at each corner from short runs of the blocks on transistors: a DC sweep of the input and top-plate switches at the sampling cell's sizes, the differential loop gain and crossover in hold at each gain (benches/stability.sp), the static loop gain in hold at output levels across full scale (benches/model_loop.sp), the OTA's output current against input, which gives the slew rate with the feedback factor at the loop's crossover, an AC run of the kit's MIM capacitor at the sampling cell's size, and .noise of the amplifier in hold and of the sampling network in ph1. The amplifier's noise is taken at the ADC's capacitors, less the ADC's own switch noise, and from 1 MHz to 10 GHz, since S1 resets the summing nodes every period. The note on the model's SNDR gives the reasons. SAMPLE_DELAY and HOLD_DELAY keep their defaults, and CM_ERROR and OFFSET stay at zero. The defaults in the file are the bench's figures at tt_1v20_27c, with the noise off.

The model bench of the CI run on commit 669f08a set these parameters, except the LOOP rows, which come from the model bench at each corner on commit 7209bdd. The table was not refreshed for the widened OTA, the upper fold clamps, the doubled bias, the 80u/1u NMOS inputs and the 0.375 pF units, and the model has parameters that it does not list; the model bench's run folders of each run hold the parameters it used, in model_icarus_ramp_parameters.sv:

.. list-table::
   :header-rows: 1
   :widths: 24 34 14 14 14

   * - Parameter
     - Meaning
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
   * - CS
     - sampling capacitor per side, F
     - 1.006e-12
     - 1.106e-12
     - 0.906e-12
   * - GON_CENTRE, GON_SLOPE, GON_CURVE
     - input switch on-conductance about VCMO: S, S/V, S/V2
     - 40.40e-3, -73.20e-3, 0.9621
     - 8.423e-3, -53.74e-3, 1.0331
     - 89.01e-3, -63.52e-3, 0.5400
   * - S1_OHMS
     - top-plate switch at VCMI, Ohm
     - 183.4
     - 1264.6
     - 82.6
   * - SOURCE_OHMS
     - driver resistance per side, Ohm (the application's; 0 by default)
     - 500
     - 500
     - 500
   * - LOOP_G1, LOOP_G2, LOOP_G4
     - static loop gain in hold at zero output
     - 197.9, 98.94, 49.47
     - 250.8, 125.4, 62.69
     - 159.7, 80.15, 40.15
   * - LOOP_CURVE, LOOP_QUARTIC
     - relative fall of the static loop gain with the output, 1/V2 and 1/V4
     - -0.176, -0.418
     - -0.289, 0.114
     - 0.216, -3.50
   * - TAU
     - loop time constant, s
     - 3.05e-9
     - 2.25e-9
     - 2.63e-9
   * - SLEW
     - differential slew rate, V/s
     - 40.7e6
     - 48.1e6
     - 56.5e6
   * - KTC_NOISE, OTA_NOISE
     - noise on the held value, V rms differential (0 by default)
     - 95.1e-6, 95.8e-6
     - 80.5e-6, 54.8e-6
     - 108.8e-6, 116.6e-6
   * - SAMPLE_DELAY, HOLD_DELAY
     - CLK fall to the sample and to the start of the hold, s
     - 0.5e-9, 2.0e-9
     - same
     - same
   * - CM_ERROR, OFFSET
     - output common-mode error and held-value offset, V
     - 0, 0
     - 0, 0
     - 0, 0
   * - SEED
     - seed of the noise samples
     - 1
     - 1
     - 1
   * - BIAS_CYCLES, SETTLE_CYCLES
     - the sequencer's counts
     - 1, 1
     - 1, 1
     - 1, 1

The model leaves out charge injection and clock feedthrough, the common-mode loop's dynamics, the supply current, the clamps beyond full scale and any effect of VCMI; CM_ERROR and OFFSET are zero unless set.

What is not met
---------------

The stretch SNDR of 66 dB near Nyquist is missed on the model at every corner: 64.2 dB at tt_1v20_27c, 59.4 dB at ss_1v14_m40c and 64.1 dB at ff_1v26_85c (CI run on commit f40d6c3). At ss the input switch's on-resistance, which peaks just above mid-rail, bends the tracked signal, and at ff the estimated noise and the curvature of the OTA's gain against output level share the error. Three attempts on the sampling network are recorded in the note on the model's SNDR. A 2 pF sampling capacitor met the row at tt and ff but forward-biased the DTMOS inputs to 0.494 V in a rail hold at ff; the units now make 1.5 pF per side, for the offset at gain 4. Every other row of the specification is met.

Plots
-----

The curves are drawn by doc/plots.tcl (``make plots``) from the runs of ``make signoff``. The curves below were drawn by ``tclsh doc/plots.tcl build/signoff/sampler`` from the run folders of the CI run on commit 669f08a, before the hold gain, and were not redrawn; only the layout picture shows the present core. The held-value error is that of the whole circuit over the model bench's ramp, with the input read at each clock fall, so it includes the ramp's movement up to the sampling instant, which the first sample, taken before the ramp starts, does not have. The spectrum is the model's 4096-sample record at tt with its noise on.

.. image:: held_error.png

.. image:: settle_ss.png

.. image:: loop_gain.png

.. image:: model_spectrum.png
