lunt_dec: the truth table, all sixteen codes at DC
* Code k sets g3 g2 g1 g0 to its bits, 0 V or vdd, and takes an operating point. Every output's voltage is
* printed as OUTPUT_codeK, vdd as supply_v and the number of codes run as codes_run.
* The harness replaces "* lunt:corner" with the corner's models and parameters and ".include lunt_dec.spice"
* with the netlist under test (extracted or schematic).

* lunt:corner
.include lunt_dec.spice

Vdd vdd 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0

xdec g0 g1 g2 g3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd 0 lunt_dec

.control
set num_threads=1
* k is made before the first op: a vector made after an op belongs to that op's plot and is gone from the next
let k = 0
op
let supply = v(vdd)
set supply = "$&supply"
echo supply_v = $supply
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  alter Vg0 dc = $supply * b0
  alter Vg1 dc = $supply * b1
  alter Vg2 dc = $supply * b2
  alter Vg3 dc = $supply * b3
  op
  foreach out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8
    let x = v($out)
    echo {$out}_code$&k = $&x
  end
  let k = k + 1
end
echo codes_run = $&k
.endc
.end
