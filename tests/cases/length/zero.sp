Length study fake figures, one zero
* ----------------------------------------------------------------------------
* zero.sp    made-up figures, pmos_ion_l350 at zero
* ----------------------------------------------------------------------------

vhold  hold  0  0
rhold  hold  0  1k

.control
op
foreach nm 130 150 200 260 350 500 1000
  let vth = 0.5 - $nm / 10000
  let ion = 1e-9 * $nm
  let ioff = 1e-14 * $nm
  echo "nmos_vth_l$nm = $&vth"
  echo "nmos_ion_l$nm = $&ion"
  echo "nmos_ioff_l$nm = $&ioff"
  echo "pmos_vth_l$nm = $&vth"
  if $nm = 350
    echo "pmos_ion_l$nm = 0"
  else
    echo "pmos_ion_l$nm = $&ion"
  end
  echo "pmos_ioff_l$nm = $&ioff"
end
.endc

.end
