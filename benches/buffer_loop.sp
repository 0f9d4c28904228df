* ldo buffer loop: Tian's probe between gf and gfs with vsns held for ac, beside the composite loop
.include ../spice/ldo.spice

.param iload=10m
vsup sup 0 {vdd}

* buffer loop: vsns follows vout at dc and is held at ac
rsupa sup vda 0.2
xbuffer vda 0 vra ena vouta vsnsa gfa gfsa vba vba ldo_loops
vrefa vrsa 0 0.9
rrefa vrsa vra 10k
rena sup ena 1k
iloada vouta 0 {iload}
lhold vouta vsnsa 1k
chold vsnsa 0 1
vprobea gfsa gfa dc 0 ac 1
iprobea 0 gfa dc 0 ac 0

* composite loop, for the fast crossover
rsupb sup vdb 0.2
xcomposite vdb 0 vrb enb voutb vsnsb gfb gfb vbb vbb ldo_loops
vrefb vrsb 0 0.9
rrefb vrsb vrb 10k
renb sup enb 1k
iloadb voutb 0 {iload}
vprobeb vsnsb voutb dc 0 ac 1
iprobeb 0 voutb dc 0 ac 0

.nodeset v(vouta)=1.4 v(vsnsa)=1.4 v(voutb)=1.4 v(vsnsb)=1.4

.control
op
* a regulator parked away from 1.4 V would make every figure below meaningless
if abs(v(vouta) - 1.4) > 0.07
  echo "Error: VOUT of the buffer-loop regulator is not at the designed operating point"
end
if abs(v(voutb) - 1.4) > 0.07
  echo "Error: VOUT of the composite-loop regulator is not at the designed operating point"
end
set tian_sweep = ( dec 40 100k 10g )
set tian_vprobe = vprobea
set tian_iprobe = iprobea
set tian_input = gfsa
set tian_return = gfa
.endc

.include tian.inc

.control
let buffer_t = t
wrdata buffer_loop.dat buffer_t
set tian_vprobe = vprobeb
set tian_iprobe = iprobeb
set tian_input = vsnsb
set tian_return = voutb
.endc

.include tian.inc

.control
let composite_t = t
wrdata composite_loop.dat composite_t
.endc
