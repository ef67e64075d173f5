* npn13G2 diode fed through 1 kohm from 3.3 V, at 125 C
.lib cornerHBT.lib hbt_typ
.option klu seed=1
.temp 125
vcc vcc 0 3.3
rfeed vcc out 1k
xq out out 0 0 npn13G2 Nx=1
.control
set num_threads=1
op
let opstudy_points = length(v(out))
let opstudy_out = v(out)
let opstudy_supply = -i(vcc)
print opstudy_points opstudy_out opstudy_supply
echo opstudy-end
.endc
.end
