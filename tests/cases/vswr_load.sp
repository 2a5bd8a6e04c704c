vswr load driven from 50 ohm at 2.45 GHz
* The test puts the bench's load subcircuit in place of the line below, and the phase
* control's values in place of VALUES. The port's voltage from a 1 V source through 50 ohm
* is (1 + reflection) / 2.
* LOAD
vdrive drive 0 dc 0 ac 1
rsource drive port 50
xload port phase vswr_load
vphase phase 0 dc 0
.control
let index = 0
foreach value VALUES
  alter vphase dc = $value
  ac lin 1 2.45e9 2.45e9
  let reflection = 2 * v(port) - 1
  let magnitude = mag(reflection)
  let degrees = ph(reflection) * 180 / pi
  echo "magnitude$&index = $&magnitude"
  echo "degrees$&index = $&degrees"
  let index = index + 1
end
.endc
.end
