USTED LV device threshold, on current and off current against gate length
* ----------------------------------------------------------------------------
* vth_vs_l.sp    LV NMOS and PMOS figures against gate length
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Devices and their sources
* ----------------------------------------------------------------------------

* Both devices are 1 um wide, so every current printed is also per um. The
* PMOS has its source and NWell at ground and its drain and gate below, so
* that both devices are swept from zero.
.param length_nm = 130

vdrain_n  drain_n  0  {vdd}
vgate_n   gate_n   0  0
xnmos     drain_n  gate_n  0  0  sg13_lv_nmos  w=1u  l={length_nm*1n}

vdrain_p  drain_p  0  {-vdd}
vgate_p   gate_p   0  0
xpmos     drain_p  gate_p  0  0  sg13_lv_pmos  w=1u  l={length_nm*1n}

* ----------------------------------------------------------------------------
* Length sweep
* ----------------------------------------------------------------------------

* Figures are named DEVICE_FIGURE_lNM, with the length in nm.
*   vth   |Vgs| at which |Id| = 100 nA * W / L, with |Vds| = 0.05 V
*   ion   |Id| at |Vgs| = |Vds| = VDD, in A per um
*   ioff  |Id| at Vgs = 0 and |Vds| = VDD, in A per um
* Currents are drain currents taken in the conducting direction, so a
* current that flows the wrong way prints as a negative number.
.control
foreach nm 130 150 200 260 350 500 1000
  alterparam length_nm = $nm
  reset

  * off current
  op
  let supply = v(drain_n)
  let nmos_ioff_l$nm = -i(vdrain_n)
  let pmos_ioff_l$nm = i(vdrain_p)
  print nmos_ioff_l$nm pmos_ioff_l$nm

  * on current
  alter vgate_n dc = supply
  alter vgate_p dc = -supply
  op
  let nmos_ion_l$nm = -i(vdrain_n)
  let pmos_ion_l$nm = i(vdrain_p)
  print nmos_ion_l$nm pmos_ion_l$nm

  * threshold
  alter vdrain_n dc = 0.05
  alter vdrain_p dc = -0.05
  dc vgate_n 0 1.2 1m
  let drain_current = -i(vdrain_n)
  let criterion = 100e-9 * 1000 / $nm
  meas dc nmos_vth_l$nm find v(gate_n) when drain_current=criterion
  dc vgate_p 0 -1.2 -1m
  let drain_current = i(vdrain_p)
  let gate_source = -v(gate_p)
  let criterion = 100e-9 * 1000 / $nm
  meas dc pmos_vth_l$nm find gate_source when drain_current=criterion
end
.endc

.end
