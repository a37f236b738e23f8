Length study fake figures, one garbled
* ----------------------------------------------------------------------------
* garbled.sp    made-up figures, nmos_ion_l260 with a comma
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
  if $nm = 260
    echo "nmos_ion_l$nm = 1,36e-06"
  else
    echo "nmos_ion_l$nm = $&ion"
  end
  echo "nmos_ioff_l$nm = $&ioff"
  echo "pmos_vth_l$nm = $&vth"
  echo "pmos_ion_l$nm = $&ion"
  echo "pmos_ioff_l$nm = $&ioff"
end
.endc

.end
