model loop: static loop gain of the hold at gain 1, at output levels across full scale
.include $ROOT/benches/harness.spice

* A DC-only servo sets the differential output to LEVEL through the offset
* sources that benches/model.tcl puts in series with the injection sources of
* the hold loop. It opens far below the analysis frequency.
.param level=0
vlevel level 0 {level}
berror error 0 v={v(outndm) - v(outpdm) + v(level)}
rservo error offset 1
cservo offset 0 1e6
.nodeset v(outpdm)={vdd/2+level/2} v(outndm)={vdd/2-level/2}

.control
set rows = ( )
foreach level @LEVELS@
  alterparam level = $level
  reset
  op
  let op_error_mv = 1e3*(abs(v(vcmfbdm) - v(servodm)) + abs(v(offset) - v(error)) + abs(v(sumpdm) - v(cmi)) + abs(v(sumndm) - v(cmi)))
  if op_error_mv > 1
    echo model loop: the operating point misses the servoed one at $level V and gives no figure
    quit
  end
  let output = v(outpdm) - v(outndm)
  set output = $&output

  * voltage injection
  alter vinjectp acmag=1
  alter vinjectn acmag=1
  alter @vinjectn[acphase]=180
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let voltage_loop = -(v(sumpdm) - v(sumndm))/(v(otainpdm) - v(otainndm))
  let ota_gain = abs(1/real((v(otainpdm) - v(otainndm))/(v(outpdm) - v(outndm))))
  let voltage_real = real(voltage_loop)
  let voltage_imag = imag(voltage_loop)
  set ota_gain = $&ota_gain
  set voltage_real = $&voltage_real
  set voltage_imag = $&voltage_imag

  * current injection
  alter vinjectp acmag=0
  alter vinjectn acmag=0
  alter iinjectp acmag=1
  alter iinjectn acmag=1
  alter @iinjectn[acphase]=180
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let current_loop = -(i(vinjectn) - i(vinjectp))/(i(vinjectn) - i(vinjectp) + 2)
  let voltage_loop = $voltage_real + j($voltage_imag)
  let loop = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)

  * At ff_1v26_85c the DTMOS inputs' junctions leak from the summing nodes
  * and lower the loop gain below a few kHz, and the OTA's pole lowers it
  * above 100 kHz. Both move only the imaginary part of 1/T to first order,
  * so the real part gives the static loop gain that a settled hold sees.
  let static_loop = 1/real(1/loop)
  set rows = ( $rows $output $&static_loop $ota_gain )
end
echo loop_rows $rows
.endc
.end
