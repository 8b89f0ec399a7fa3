* resistors with known noise shares
* Three devices of 1k, 2k and 4k in parallel across the input give 4/7, 2/7 and
* 1/7 of the output noise power. Device xa is two 500 Ohm halves in a
* subcircuit, as a kit resistor is a head and a body. The second run swaps xa
* and rc, so the ranking is reversed.
.param ra=1k rc=4k
.subckt halves a b r=1k
rhead a mid {r/2}
rbody mid b {r/2}
.ends halves
iin 0 in dc 0 ac 1
xa in 0 halves r={ra}
rb in 0 2k
rc in 0 {rc}
.control
foreach highrange 0 1
  if $highrange eq 1
    set rangename = high
    alterparam ra=4k
    alterparam rc=1k
    reset
  else
    set rangename = low
  end
  noise v(in) iin dec 20 1k 1g 1
  let enc = onoise_total/1e-8
  echo "enc_$rangename = $&enc"
  set filetype = ascii
  write noise_{$rangename}.raw
  destroy all
end
.endc
.end
