* Second channel sources and run

.option klu

* supplies and reference
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref iref 25u

* clock through 200 Ohm
vclk clk_drive 0 pulse(0 {vdd} {first_rise} {edge} {edge} {period / 2 - edge} {period})
rclk clk_drive clk 200

* mute held low through 200 Ohm
vmute mute_drive 0 0
rmute mute_drive mute 200

.control
set num_threads=1
save v(outp2) v(outn2) v(iref) i(vdd)

* solve the operating point, then the transient from it
op
let bias = v(iref)
set bias_op = "$&bias"
run

* stop when the transient did not start from it
let bias_start = v(iref)[0]
let bias_end = v(iref)[length(v(iref)) - 1]
if abs(bias_start - $bias_op) > 1m
  echo "error: the transient did not start from the operating point"
  quit 1
end
if abs(bias_end - $bias_op) > 1m
  echo "error: the reference gate moved during the run"
  quit 1
end
.endc
