* blocks.sp  gm_cell, replica reference and MIM units against VRAIL for the gm-C model
.include header.spice
.include cells.spice

*------------------------------------------------------------------ supplies
vdd    vdd    0      {vdd}
vrail  vrail  0      1.2
ibias  0      ibias  10u
xbias  ibias  ibias  0      0      sky130_fd_pr__nfet_01v8      w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58

*------------------------------------------------------------------ trip point
* a terminating cell, inputs on its own outputs crossed, settles at the core's node common mode
xtrip  tripn  tripp  tripp  tripn  vrail  vrail  0      gm_cell
cw_tp  tripp  0      10f
cw_tn  tripn  0      10f

*------------------------------------------------------------------ replica reference
* chop held low; the outputs sit on a terminating cell as on the sampler's common mode
xref   refop  refon  refp   refn   0      ibias  vrail  vrail  vdd    0      replica
xrefl  refon  refop  refop  refon  vrail  vrail  0      gm_cell

*------------------------------------------------------------------ large-signal cell
* inputs at cm_in +/- vi/2 and outputs held at cm_out +/- vo/2; the n sides mirror
* the p sides, so one dc sweep of vlip and vlop covers the differential plane
vcmi   cmi    0      0
vcmo   cmo    0      0
vlip   lip    cmi    0
elin   lin    cmi    cmi    lip    1
vlop   lop    cmo    0
elon   lonx   cmo    cmo    lop    1
vlon   lon    lonx   0
xlarge lip    lin    lop    lon    vrail  vrail  0      gm_cell

*------------------------------------------------------------------ small-signal cells
* one driven at its inputs, one at its outputs, the other port held at the trip point
vcma   cma    0      0
vaip   aip    cma    dc 0 ac 0.5
vain   ain    cma    dc 0 ac 0.5 180
vaop   aop    cma    0
vaon   aon    cma    0
xacin  aip    ain    aop    aon    vrail  vrail  0      gm_cell
vbip   bip    cma    0
vbin   bin    cma    0
vbop   bop    cma    dc 0 ac 0.5
vbon   bon    cma    dc 0 ac 0.5 180
xacout bip    bin    bop    bon    vrail  vrail  0      gm_cell

*------------------------------------------------------------------ unit capacitors
vmu    mu     0      dc 0 ac 1
xmu    mu     0      sky130_fd_pr__cap_mim_m3_1   w=10.6   l=10.6
vmc    mc     0      dc 0 ac 1
xmc    mc     0      sky130_fd_pr__cap_mim_m3_1   w=28.72  l=28.72

.control
set num_threads=1
let omega = 2*pi*50e6

*---------------------------------------------------------------- capacitor units
ac lin 1 50e6 50e6
* source currents flow out of the capacitor, so its charging current is -i
let c_unit = -imag(i(vmu))/omega
let c_coupling = -imag(i(vmc))/omega
echo "unit c_unit=$&c_unit c_coupling=$&c_coupling"

*---------------------------------------------------------------- rail sweep
foreach rail 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20 1.22 1.24 1.26 1.28 1.30 1.32 1.34 1.36 1.38 1.40 1.42 1.44 1.46 1.48 1.50 1.52 1.54 1.56 1.58 1.60 1.62 1.64 1.66 1.68 1.70 1.72 1.74 1.76 1.78 1.80 1.82 1.84 1.86 1.88 1.90
  alter vrail dc = $rail

  * bias points
  op
  let trip = (v(tripp)+v(tripn))/2
  let vid = v(refp)-v(refn)
  let cm_ref = (v(refp)+v(refn))/2
  echo "bias rail=$rail trip=$&trip vid=$&vid cm_ref=$&cm_ref"
  set trip = "$&trip"
  set vid = "$&vid"
  set cm_ref = "$&cm_ref"

  * the replica's operating point: reference in, equal swing out
  alter vcmi dc = $cm_ref
  alter vcmo dc = $trip
  alter vlip dc = $vid/2
  alter vlop dc = $vid/2
  op
  let i_lock = (i(vlop)-i(vlon))/2
  echo "lock rail=$rail i_lock=$&i_lock"

  * large-signal current at the core's common mode, vi 0 to 0.3 V by vo -0.3 to 0.3 V
  alter vcmi dc = $trip
  dc vlop -0.15 0.15 0.05 vlip 0 0.15 0.025
  let i_out = (i(vlop)-i(vlon))/2
  let vi_swept = v(lip)-v(lin)
  let vo_swept = v(lop)-v(lon)
  let k = 0
  while k < length(i_out)
    let vi_point = vi_swept[k]
    let vo_point = vo_swept[k]
    let i_point = i_out[k]
    echo "transfer rail=$rail vi=$&vi_point vo=$&vo_point i=$&i_point"
    let k = k + 1
  end

  * two-port at 1 MHz (conductances) and 50 MHz (capacitances), in differential
  * currents into the cell per volt of differential drive
  alter vcma dc = $trip
  ac lin 1 1e6 1e6
  let g11 = real(-(i(vaip)-i(vain))/2)
  let g21 = real(-(i(vaop)-i(vaon))/2)
  let g12 = real(-(i(vbip)-i(vbin))/2)
  let g22 = real(-(i(vbop)-i(vbon))/2)
  echo "ac rail=$rail g11=$&g11 g21=$&g21 g12=$&g12 g22=$&g22"
  ac lin 1 50e6 50e6
  let c11 = imag(-(i(vaip)-i(vain))/2)/omega
  let c21 = imag(-(i(vaop)-i(vaon))/2)/omega
  let c12 = imag(-(i(vbip)-i(vbin))/2)/omega
  let c22 = imag(-(i(vbop)-i(vbon))/2)/omega
  echo "ac rail=$rail c11=$&c11 c21=$&c21 c12=$&c12 c22=$&c22"
end
.endc
.end
