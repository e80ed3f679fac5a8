# Input DTMOS forward bias with the inputs at the rails

With the OTA alone and its inputs tied to VDD and VSS (both polarities, VCMFB held at VBCM), the PMOS input whose gate is at VSS carries the whole PMOS tail current. Its fold sink, held at its nominal gate voltage, takes less than that, so the input's drain rises and the tail node with it. In a scratch run the source-gate voltage of that input reached 0.463 V at tt, 1.2 V, 27 C, 0.401 V at ss, 1.14 V, -40 C and 0.589 V at ff, 1.26 V, 85 C, above the 0.45 V limit at tt and ff. The output clamps were not involved, and the cascodes stayed below 0.43 V in the same runs.

This needs a summing node at a rail with the loop open. In hold the summing nodes only move by the loop error, and the flip-around network does not take them to a rail. It was not fixed in this cut. A fold sink that can absorb twice the input current, or a clamp on the lower fold nodes, would remove it.

At a hold gain of 4 the flip-around network no longer keeps the summing nodes near VCMI in a hold at the rails, and the same forward bias appears in closed loop. The lower fold nodes now have clamps; the note on the rail-hold clamps gives the case and the figures.
