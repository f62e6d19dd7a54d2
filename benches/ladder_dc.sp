lunt_ladder at DC: each code's tap ratio and its switch's on-resistance
* Run through signoff sim at a corner (benches/ladder_dc.tcl). For code k alone on, with no current into sum,
* v(sum) is the tap's voltage: ratio_k = (v(sum) - v(out)) / (v(in) - v(sum)) is the code's gain R_f / R_a
* (equation 2), and x = (v(in) - v(sum)) / (v(in) - v(out)) its share of the string R_T. With in and out both at vcm,
* a current of +-0.2 uA into sum reads R_on + x (1 - x) R_T, and R_on is the rest. The ends sit 20 mV either side of
* vcm for the ratio, so the switch sees nearly the voltage it sees in lunt_vga.

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vp in cm dc 0.02
Vn out cm dc -0.02
Isum 0 sum dc 0

* every select off: sel at 0, selb at vdd
Vsel0 sel0 0 dc 0
Vsel1 sel1 0 dc 0
Vsel2 sel2 0 dc 0
Vsel3 sel3 0 dc 0
Vsel4 sel4 0 dc 0
Vsel5 sel5 0 dc 0
Vsel6 sel6 0 dc 0
Vsel7 sel7 0 dc 0
Vsel8 sel8 0 dc 0
Vselb0 selb0 vdd dc 0
Vselb1 selb1 vdd dc 0
Vselb2 selb2 vdd dc 0
Vselb3 selb3 vdd dc 0
Vselb4 selb4 vdd dc 0
Vselb5 selb5 vdd dc 0
Vselb6 selb6 vdd dc 0
Vselb7 selb7 vdd dc 0
Vselb8 selb8 vdd dc 0

xladder in out sum sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ selb8 vdd 0 lunt_ladder

* Sparse 1.3 spends about 10 s reordering the extracted string's 3600 equations at each op; KLU takes 0.1 s.
* The figures are differences of a few mV, so the tolerances are far below ngspice's defaults, which move
* code 8's ratio at ss_cold by 0.015 %. The nodeset keeps the first iteration off a singular matrix when the
* current source drives a switch that is barely on (ss_cold).
.option klu reltol=1e-6 vntol=1e-10 abstol=1e-14
.nodeset v(sum)={vcm}

.control
set num_threads=1

* Vectors belong to the plot of their op, so each is read back as {$plot}.name. No op runs with every switch off,
* since sum then floats and the matrix is singular at ss_cold.
let supply = @vdd[dc]
let low = -@vdd[dc]
set supply = $&supply
set low = $&low

foreach k 0 1 2 3 4 5 6 7 8
  alter vsel$k dc = $supply
  alter vselb$k dc = $low

  * tap ratio from two runs with the ends swapped; the difference cancels the switches' junction leakage
  alter isum dc = 0
  alter vp dc = 0.02
  alter vn dc = -0.02
  op
  let above = v(in) - v(sum)
  let below = v(sum) - v(out)
  let current = i(Vn)
  set first = $curplot
  alter vp dc = -0.02
  alter vn dc = 0.02
  op
  let above = {$first}.above - (v(in) - v(sum))
  let below = {$first}.below - (v(sum) - v(out))
  let ratio = below / above
  let share = above / (above + below)
  let rstring = (above + below) / ({$first}.current - i(Vn))
  set tap = $curplot
  echo ratio$k = $&ratio
  echo rstring$k = $&rstring

  * on-resistance at vcm
  alter vp dc = 0
  alter vn dc = 0
  alter isum dc = 2e-7
  op
  let up = v(sum)
  set high = $curplot
  alter isum dc = -2e-7
  op
  let ron = ({$high}.up - v(sum)) / 4e-7 - {$tap}.share * (1 - {$tap}.share) * {$tap}.rstring
  echo ron$k = $&ron

  alter vsel$k dc = 0
  alter vselb$k dc = 0
end
.endc
.end
