* gm/ID sweep of the sg13_hv devices
.lib cornerMOShv.lib mos_tt

* Bias
* Every device sees |VDS| = 0.6 V with source and bulk at ground. The pmos
* gate and drain are driven negative, so its VGS axis reads as VSG.
.param vds=0.6
Vgs gn 0 0
Egp gp 0 gn 0 -1
Vdn dn 0 {vds}
Vdp dp 0 {-vds}

* Devices, W 10 um
XN045 dn gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
XN100 dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=1
XN400 dn gn 0 0 sg13_hv_nmos w=10u l=4u ng=1
XP040 dp gp 0 0 sg13_hv_pmos w=10u l=0.4u ng=1
XP100 dp gp 0 0 sg13_hv_pmos w=10u l=1u ng=1
XP400 dp gp 0 0 sg13_hv_pmos w=10u l=4u ng=1

.control
set wr_vecnames
set wr_singlescale

* Save the op-point of every device
foreach device xn045 xn100 xn400
  save @n.{$device}.nsg13_hv_nmos[ids] @n.{$device}.nsg13_hv_nmos[gm] @n.{$device}.nsg13_hv_nmos[gds]
  save @n.{$device}.nsg13_hv_nmos[cgg] @n.{$device}.nsg13_hv_nmos[cgsol] @n.{$device}.nsg13_hv_nmos[cgdol]
  save @n.{$device}.nsg13_hv_nmos[w] @n.{$device}.nsg13_hv_nmos[l]
end
foreach device xp040 xp100 xp400
  save @n.{$device}.nsg13_hv_pmos[ids] @n.{$device}.nsg13_hv_pmos[gm] @n.{$device}.nsg13_hv_pmos[gds]
  save @n.{$device}.nsg13_hv_pmos[cgg] @n.{$device}.nsg13_hv_pmos[cgsol] @n.{$device}.nsg13_hv_pmos[cgdol]
  save @n.{$device}.nsg13_hv_pmos[w] @n.{$device}.nsg13_hv_pmos[l]
end

* Sweep VGS
dc Vgs 0 2.5 0.005

* Name the columns
* The PSP cgg holds the intrinsic charge only, so the overlap terms are added
* here to give the whole gate capacitance.
foreach device xn045 xn100 xn400
  let {$device}_id = @n.{$device}.nsg13_hv_nmos[ids]
  let {$device}_gm = @n.{$device}.nsg13_hv_nmos[gm]
  let {$device}_gds = @n.{$device}.nsg13_hv_nmos[gds]
  let {$device}_cgg = @n.{$device}.nsg13_hv_nmos[cgg] + @n.{$device}.nsg13_hv_nmos[cgsol] + @n.{$device}.nsg13_hv_nmos[cgdol]
  let {$device}_w = @n.{$device}.nsg13_hv_nmos[w]
  let {$device}_l = @n.{$device}.nsg13_hv_nmos[l]
end
foreach device xp040 xp100 xp400
  let {$device}_id = @n.{$device}.nsg13_hv_pmos[ids]
  let {$device}_gm = @n.{$device}.nsg13_hv_pmos[gm]
  let {$device}_gds = @n.{$device}.nsg13_hv_pmos[gds]
  let {$device}_cgg = @n.{$device}.nsg13_hv_pmos[cgg] + @n.{$device}.nsg13_hv_pmos[cgsol] + @n.{$device}.nsg13_hv_pmos[cgdol]
  let {$device}_w = @n.{$device}.nsg13_hv_pmos[w]
  let {$device}_l = @n.{$device}.nsg13_hv_pmos[l]
end

* Write the sweep
wrdata sweep.dat xn045_id xn045_gm xn045_gds xn045_cgg xn045_w xn045_l xn100_id xn100_gm xn100_gds xn100_cgg xn100_w xn100_l xn400_id xn400_gm xn400_gds xn400_cgg xn400_w xn400_l xp040_id xp040_gm xp040_gds xp040_cgg xp040_w xp040_l xp100_id xp100_gm xp100_gds xp100_cgg xp100_w xp100_l xp400_id xp400_gm xp400_gds xp400_cgg xp400_w xp400_l
.endc
.end
