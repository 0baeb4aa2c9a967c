* summing_rt: offset and transresistance of summing_stage fed as the input pairs feed it
vavdd avdd 0 {vdd}

* bias from a 1 uA reference, with the devices and currents of bias_network
iref avdd vbn 1u
xmb vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xnb vbp vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xpb vbp vbp avdd avdd sg13_hv_pmos w=3u l=2u ng=1 m=1

* ifold: 3 uA into MNF
xpf ifold vbp avdd avdd sg13_hv_pmos w=9u l=2u ng=3 m=1

* cascode biases: 1 uA into the long diodes XMB3 and XPC3
xpc vcn vbp avdd avdd sg13_hv_pmos w=3u l=2u ng=1 m=1
xmb3 vcn vcn 0 0 sg13_hv_nmos w=0.3u l=4u ng=1 m=1
xnc vcp vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xpc3 vcp vcp avdd avdd sg13_hv_pmos w=0.3u l=1.9u ng=1 m=1

* class-AB biases: 2 uA into the stacked diodes XNA2, XNA1 and XPA4, XPA3
xpa vabn vbp avdd avdd sg13_hv_pmos w=6u l=2u ng=2 m=1
xna2 vabn vabn na 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
xna1 na na 0 0 sg13_hv_nmos w=0.6u l=0.5u ng=1 m=1
xna vabp vbn 0 0 sg13_hv_nmos w=4u l=2u ng=2 m=1
xpa4 vabp vabp pa avdd sg13_hv_pmos w=2u l=1u ng=1 m=1
xpa3 pa pa avdd avdd sg13_hv_pmos w=2.67u l=1u ng=1 m=1

* quiescent level of gp: 5 uA into the XPQ3 replica
xnq vqp vbn 0 0 sg13_hv_nmos w=10u l=2u ng=5 m=1
xpq3 vqp vqp avdd avdd sg13_hv_pmos w=6.67u l=1u ng=1 m=1

* The pairs at mid-supply: 5 uA drawn from each ntop, 5 uA fed into each nbot.
* These sources are 8 um long so that their own mismatch adds little (about
* 0.2 mV) to the offset read below.
xsna ntop_a vbn 0 0 sg13_hv_nmos w=40u l=8u ng=4 m=1
xsnb ntop_b vbn 0 0 sg13_hv_nmos w=40u l=8u ng=4 m=1
xspa nbot_a vbp avdd avdd sg13_hv_pmos w=60u l=8u ng=6 m=1
xspb nbot_b vbp avdd avdd sg13_hv_pmos w=60u l=8u ng=6 m=1

* Differential test current, a quarter at each of the four nodes, in the sense
* of a rising in_p. The output current is then 1 A per A of gm1 times the
* input, so v(gp) in volts is the transresistance in ohms.
iacn ntop_b ntop_a dc 0 ac 0.25
iacp nbot_b nbot_a dc 0 ac 0.25

xdut avdd 0 ntop_a ntop_b nbot_a nbot_b gp gn ifold vcn vcp vabp vabn summing_stage

* the output devices as the load on gp and gn
vmid mid 0 {vdd/2}
xmpo mid gp avdd avdd sg13_hv_pmos w=80u l=1u ng=8 m=1
xmno mid gn 0 0 sg13_hv_nmos w=24u l=0.5u ng=4 m=1

* The stage alone has no operating point of its own: the smallest imbalance of
* its currents drives gp to a rail. The inductor holds gp at vhold in DC and is
* open at 10 Hz. vhold is set to the replica level vqp before the real run.
* The current that holds gp, over gm1 = 100 uS, is the offset of the stage
* referred to the amplifier's input.
lhold gp hold 1e12
vhold hold 0 {vdd-1}

.control
set num_threads=1

* An analysis that fails leaves the plot before it current, so each one after
* the first starts from destroy all and a failed one leaves nothing to read.
op
let level = v(vqp)
if length(level) = 1
  alter vhold dc = level
  destroy all
  op
  let gp_v = v(gp)
  let gn_v = v(gn)
  let offset_mv = lhold#branch/100u*1000
  if length(offset_mv) = 1
    echo "gp_v = $&gp_v"
    echo "gn_v = $&gn_v"
    echo "offset_mv = $&offset_mv"
  end
  destroy all
  ac lin 1 10 10
  let rt = mag(v(gp))
  if length(rt) = 1
    let rt_mohm = rt/1e6
    echo "rt_mohm = $&rt_mohm"
  end
end
.endc
.end
