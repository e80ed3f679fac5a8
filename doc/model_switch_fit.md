# Input switch fit of the model

The model takes the input switch's on-resistance against level from a DC sweep of the switch at the sampling cell's sizes. The first cut fitted the resistance as a parabola through VCMO and VCMO +/- 0.25 V. At ss_1v14_m40c the resistance is sharply peaked, 129 Ohm at 0.45 V, 740 Ohm at 0.6 V and 184 Ohm at 0.7 V, and the parabola missed the sweep by 286 Ohm rms and 447 Ohm at worst over the swing, so the model's SNDR at ss came out 51.9 dB from a distortion the switch does not have.

The switch's conductance is the sum of its two devices' and is far smoother. The model then fitted the on-conductance with a least-squares parabola over VCMO +/- 0.25 V, which misses the sweep's resistance by 81 Ohm rms at ss, 3.4 Ohm at tt and 0.5 Ohm at ff. The SNDR at ss is then 53.2 dB, with the agreement at tt unchanged at 0.33 mV.

The tone near Nyquist on the transistors later showed the parabola still too shallow at ss, where the resistance peaks at 192 Ohm and the parabola reached 130 Ohm. The model now fits the conductance with a quartic, each point weighted by its resistance so that the fit holds the resistance to a relative error, which meets the sweep within 5 % over the swing at ss (see the note on the tracking delay of the model).
