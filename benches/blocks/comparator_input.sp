Comparator input capacitance in reset and after a decision
.include circuit/comparator.sp

.param vcm={vdd/2}

VDD vdd 0 {vdd}
VREF vcmref 0 {vcm-20m}

* One comparator held in reset (CKC low) and one held in evaluation with its decision taken (CKC high,
* INN 20 mV below INP), each driven on INP by a 1 V AC source at VCM.
VACR acr 0 DC {vcm} AC 1
XRST vdd 0 acr vcmref 0 0 vdd 0 rcmp rcmpb comparator
VACE ace 0 DC {vcm} AC 1
XEVL vdd 0 ace vcmref vdd 0 vdd 0 ecmp ecmpb comparator

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let input_reset_ff = abs(imag(i(vacr))) / (2 * pi * 1meg) * 1e15
let input_eval_ff = abs(imag(i(vace))) / (2 * pi * 1meg) * 1e15
print input_reset_ff input_eval_ff
.endc
.end
