nickel-ifband sink knee
* ---------------------------------------------------------------
* sink_knee.sp  npn13G2 unit's saturation knee against current
* ---------------------------------------------------------------

* unit under test
* VB is set for each current from the unit's own VCE = 1 V sweep, so the
* unit carries exactly that current in forward operation.
VB    base    0       0.7
VCE   supply  0       1
VIC   supply  coll    0
XQ    coll    base    0      0    npn13G2 Nx=1 selft=0

.control
set tnames = ( m40 27 85 )
compose temps values -40 27 85
let knee_max_v = 0

let k = 0
while k < length(temps)
  let temp_c = temps[k]
  let label = k + 1
  option temp = $&temp_c
  foreach unit 30n 100n 300n 1u 2u

    * base voltage of the current at VCE = 1 V
    alter vce dc = 1
    dc vb 0.3 1.1 0.2m
    let unit_a = $unit
    meas dc vbe_set when i(vic) = $&unit_a
    alter vb dc = $&vbe_set
    set vbe_text = "$&vbe_set"

    * knee, 0.5 % below the current at VCE = 1 V
    * The last crossing is taken, because the knee is the VCE below which
    * the loss exceeds 0.5 %.
    dc vce 0 1 0.5m
    let ic = i(vic)
    let ic_knee = 0.995*ic[length(ic) - 1]
    meas dc knee when ic = $&ic_knee rise=last
    echo "vbe_v_$tnames[$&label]_$unit = $vbe_text"
    echo "knee_v_$tnames[$&label]_$unit = $&knee"
    if knee gt knee_max_v
      let knee_max_v = knee
    end
  end
  let k = k + 1
end
echo "knee_max_v = $&knee_max_v"
.endc
.end
