* threshold search on a comparator with known trip points
.param th_code=0 en_low=0 en_at=1n base=0.033
vsup vdd 0 1.8
ven en 0 pwl(0 {1.8*(1 - en_low)} {en_at} {1.8*(1 - en_low)} {en_at + 1n} 1.8)
rwave w 0 1k
vwave w 0 {base}
bcmp raw 0 v = {1.8*(v(w) > ((th_code - 40)*0.002 - 0.003*(v(hit) > 0.9)))}
rraw raw slow 1k
craw slow 0 1p
bhit hit 0 v = {1.8*(v(slow) > 0.9)*(v(en) > 0.9)}
.control
foreach level 0.033 -0.033 -0.2
  alterparam base=$level
  source benches/calibrate.ngc
  print th_found
end
.endc
.end
