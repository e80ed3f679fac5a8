# Check of FB1 and FB23 in the model

The model stops with an error when FB1 or FB23 is unknown at the start of a hold. The first form of the check called $isunknown on the concatenation of the two, which Icarus Verilog 13 returned as true with both at 1, so the first scratch run of the model bench's testbench stopped at its first hold. The check now compares the exclusive OR of the two with x, which is unknown exactly when either input is.
