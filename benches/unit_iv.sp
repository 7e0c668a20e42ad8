unit current against VOUT

* The corner's models, temperature and vdd come before this deck.
.include $ROOT/build/spice/power_array.spice

Vsupply VDD 0 {vdd}
Vout VOUT 0 0
Vcode CODE 0 {vdd}
Vpdb PDB 0 {vdd}
Xunit VDD 0 VOUT CODE PDB power_slice

.control
set num_threads=1
dc Vout 0 1.0 0.01
let unit = i(Vout)
let level = 0
let index = 0
while index < length(unit)
  let current = unit[index]
  let millivolts = 1000*v(VOUT)[index]
  echo "iv $&millivolts mV: $&current A"
  let index = index + 1
end
.endc

.end
