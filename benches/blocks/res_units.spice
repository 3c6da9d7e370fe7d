Leeward-Bias res_high_po unit shapes over temperature
* Corner header: when run by hand, .include one (tt, ss_cold or ff_hot form) on the next line

* one volt across each unit
vshort short 0 1
xshort short 0 0 sky130_fd_pr__res_high_po W=0.69 L=0.5 mult=1
vlong long 0 1
xlong long 0 0 sky130_fd_pr__res_high_po W=1.41 L=127.7 mult=1
vladder ladder 0 1
xladder ladder 0 0 sky130_fd_pr__res_high_po W=1.41 L=2.8 mult=1

.control
set num_threads=1
echo "temp_c short_ohm long_ohm ladder_ohm"
foreach celsius -40 27 85
  option temp=$celsius
  op
  let short_ohm = -1/vshort#branch
  let long_ohm = -1/vlong#branch
  let ladder_ohm = -1/vladder#branch
  echo "$celsius $&short_ohm $&long_ohm $&ladder_ohm"
end
.endc
.end
