temperature sensor bridge balance against temperature by dc analysis

* The sensor's resistors alone, copied from the block into tsense_arms. The summing
* node is held at the reference arm's voltage, as the integrator holds it, and the
* current it needs is read with the feedback resistor at either rail.
vdd vdd 0 {vdd}
vdac dac 0 0
esum sum_drive 0 reference 0 1
vsum sum_drive sum 0
xarms vdd sum reference dac 0 tsense_arms
.csparam supply={vdd}

.control
dc temp -40 85 5
let current_low = i(vsum)
let ratio = v(reference) / (v(vdd) - v(reference))
alter vdac dc = $&supply
dc temp -40 85 5
let current_high = i(vsum)
let density = dc1.current_low / (dc1.current_low - current_high)
let celsius = -40 + 5 * vector(length(density))
let j = 0
while j < length(celsius)
  let t_j = celsius[j]
  let d_j = density[j]
  let r_j = dc1.ratio[j]
  echo balance $&t_j $&d_j $&r_j
  let j = j + 1
end
.endc

.end
