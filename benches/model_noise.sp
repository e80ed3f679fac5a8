model noise: output noise of the amplifier frozen in hold
.include $ROOT/benches/harness.spice
.include $ROOT/benches/hold_loop.spice

.control
op
let op_error_mv = 1e3*(abs(v(vcmfbdm) - v(servodm)) + abs(v(sumpdm) - v(cmi)) + abs(v(sumndm) - v(cmi)))
if op_error_mv > 1
  echo model noise: the operating point misses the servoed one and gives no figure
  quit
end
alter vin_level acmag=1
noise v(outpdm, outndm) vin_level dec 20 1k 10g
let hold_noise_v = noise2.onoise_total
print hold_noise_v
.endc
.end
