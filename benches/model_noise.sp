model noise: output noise of the amplifier frozen in hold at one gain
.include $ROOT/benches/harness.spice
.include $ROOT/benches/hold_loop.spice

.control
@GAIN@
op
let op_error_mv = 1e3*(abs(v(vcmfbdm) - v(servodm)) + abs(v(sumpdm) - v(cmi)) + abs(v(sumndm) - v(cmi)))
if op_error_mv > 1
  echo model noise: the operating point misses the servoed one and gives no figure
  quit
end
alter vin_level acmag=1

* The sweeps start at 1 MHz, since S1 resets the summing nodes every period.
* Below it the spectrum is mostly the junction noise current of the DTMOS
* inputs integrating on Cs, which in the sampler builds up over one hold only.

* at the OTA's outputs, up to 10 GHz
noise v(outpdm, outndm) vin_level dec 20 1meg 10g
let output_noise_v = noise2.onoise_total
print output_noise_v

* At the ADC's capacitors, whose switches filter the OTA's noise above a few
* hundred MHz. The ADC's own switch noise is the ADC's kT/C, so its spectrum
* goes out beside the total for the bench to take off.
noise v(xadcp.held, xadcn.held) vin_level dec 20 1meg 10g 1
let held_noise_v = noise4.onoise_total
print held_noise_v
setplot noise3
let adc_switch = sqrt(onoise_n.xadcp.xswitch.xmn.nsg13_lv_nmos^2 + onoise_n.xadcp.xswitch.xmp.nsg13_lv_pmos^2 + onoise_n.xadcn.xswitch.xmn.nsg13_lv_nmos^2 + onoise_n.xadcn.xswitch.xmp.nsg13_lv_pmos^2)
let frequency_hz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata @NOISE_DATA@ frequency_hz onoise_spectrum adc_switch
.endc
.end
