* neebal_dual IBIAS split, each channel's bias current against the pin's

* board supplies and reference, both channels on their own VCC
vcca vcca 0 {vdd}
vccb vccb 0 {vdd}
ibias vcca ibias 100u

* split into both channels' bias blocks
xsplit ibias iba ibb vcca vccb 0 split
vsensea iba ibiasa 0
vsenseb ibb ibiasb 0
xbiasa ibiasa vcba vcasca ibga iboa ibda vcca 0 bias
xbiasb ibiasb vcbb vcascb ibgb ibob ibdb vccb 0 bias

* bias outputs held at 1 V, a level that the blocks' input current does not depend on
vibga ibga 0 1
viboa iboa 0 1
vibda ibda 0 1
vibgb ibgb 0 1
vibob ibob 0 1
vibdb ibdb 0 1

.control
set num_threads=1
save i(vsensea) i(vsenseb)
op
let error_a = 100 * (i(vsensea) / 100u - 1)
let error_b = 100 * (i(vsenseb) / 100u - 1)
let error = abs(error_a)
if abs(error_b) > error
  let error = abs(error_b)
end
echo "split_error_a_pct = $&error_a"
echo "split_error_b_pct = $&error_b"
echo "split_error_pct = $&error"
.endc
.end
