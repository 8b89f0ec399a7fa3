* pavcsa loop stability testbench
.include ../spice/inv.spice
.include ../spice/reference.spice
.include ../spice/core.spice
.include ../spice/shaper1.spice
.include ../spice/shaper2.spice
.include ../spice/disc.spice
.include ../spice/pavcsa.spice
.include stimulus.inc
.include wires.inc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd 0 in range tp0 tp1 tp2 th0 th1 th2 th3 th4 th5 th6 th7 en outp outn hit
+ csa_a csa_f rep_a rep_f s1_a s1_f s1q_a s1q_f outp_f outn_f cmfb_a cmfb_f pavcsa_open
xwires xdut.pz xdut.pzq s1_a s1q_a 0 pavcsa_wires

* Tian probes, each loop closed through its own at zero AC
vcsa csa_a csa_f dc 0 ac 0
icsa 0 csa_f dc 0 ac 0
vrep rep_a rep_f dc 0 ac 0
irep 0 rep_f dc 0 ac 0
vs1 s1_a s1_f dc 0 ac 0
is1 0 s1_f dc 0 ac 0
vs1q s1q_a s1q_f dc 0 ac 0
is1q 0 s1q_f dc 0 ac 0
vcmfb cmfb_a cmfb_f dc 0 ac 0
icmfb 0 cmfb_f dc 0 ac 0

* The outn probes run in antiphase, so one run drives the shaper2 loop differentially.
voutp outp outp_f dc 0 ac 0
ioutp 0 outp_f dc 0 ac 0
voutn outn outn_f dc 0 ac 0 180
ioutn 0 outn_f dc 0 ac 0 180

.control
save v(outp) v(outn) v(vdd) v(in) i(vsup) v(outp_f) v(outn_f) i(voutp) i(voutn)
save v(csa_a) v(csa_f) i(vcsa) v(rep_a) v(rep_f) i(vrep) v(s1_a) v(s1_f) i(vs1)
save v(s1q_a) v(s1q_f) i(vs1q) v(cmfb_a) v(cmfb_f) i(vcmfb)
source benches/trim.ngc

* The CSA is measured on both ranges at 5 and 10 pF, every other loop once on
* the high range at 5 pF. Both shaper1 instances print under one name.
set probes = ( csa rep s1 s1q cmfb outp )
set names = ( csa replica shaper1 shaper1 cmfb shaper2 )
set sides = ( 1 1 1 1 1 2 )
set count = 6
foreach range 1 0
  foreach detector 5p 10p
    alterparam rstart=$range
    alterparam cdet=$detector
    reset
    source benches/opcheck.ngc

    set k = 0
    foreach loop $probes
      * next case
      let loop_k = $k + 1
      set k = $&loop_k
      if $k gt $count
        break
      end
      set name = $names[$k]
      echo "loops: $name, range $range, detector $detector"

      * voltage injection
      alter v$loop acmag = 1
      if $sides[$k] eq 2
        alter voutn acmag = 1
      end
      ac dec 20 1 10g
      set tian_vplot = $curplot
      if $sides[$k] eq 1
        let tian_a = v({$loop}_a)
        let tian_f = v({$loop}_f)
      else
        let tian_a = v(outp) - v(outn)
        let tian_f = v(outp_f) - v(outn_f)
      end

      * current injection
      alter v$loop acmag = 0
      alter i$loop acmag = 1
      if $sides[$k] eq 2
        alter voutn acmag = 0
        alter ioutn acmag = 1
      end
      ac dec 20 1 10g
      set tian_iplot = $curplot
      if $sides[$k] eq 1
        let tian_a = -i(v{$loop})
        let tian_f = 1 + i(v{$loop})
      else
        let tian_a = i(voutn) - i(voutp)
        let tian_f = 2 + i(voutp) - i(voutn)
      end
      alter i$loop acmag = 0
      alter ioutn acmag = 0

      * margin and unity-gain frequency
      source benches/tian.ngc
      let fc_mhz = tian_fc/1e6
      echo "pm_$name = $&tian_pm"
      echo "fc_{$name}_mhz = $&fc_mhz"
      destroy $tian_vplot $tian_iplot
    end
    set count = 1
  end
end
.endc

.end
