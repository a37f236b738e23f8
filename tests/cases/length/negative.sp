Length study fake figures, one negative
* ----------------------------------------------------------------------------
* negative.sp    made-up figures, nmos_ioff_l130 below zero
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
  if $nm = 130
    echo "nmos_ioff_l$nm = -1.1e-11"
  else
    echo "nmos_ioff_l$nm = $&ioff"
  end
  echo "pmos_vth_l$nm = $&vth"
  echo "pmos_ion_l$nm = $&ion"
  echo "pmos_ioff_l$nm = $&ioff"
end
.endc

.end
