* CML buffer, followers and sinks at 80 fingers
.subckt rx_cml_buffer inp inn outp outn ibias vdd vss
*.PININFO inp:I inn:I outp:O outn:O ibias:I vdd:B vss:B
Mbias1 ibias ibias bias_mid vss nmos_lvt l=20n nfin=10 nf=1 m=1
Mbias2 bias_mid ibias vss vss nmos_lvt l=20n nfin=10 nf=1 m=1
Minp drainn inp sourcep vss nmos_rvt l=20n nfin=6 nf=1 m=40
Minn drainp inn sourcen vss nmos_rvt l=20n nfin=6 nf=1 m=40
Rloadn vdd drainn {650*rfac} m=1
Rloadp vdd drainp {650*rfac} m=1
Mtailp sourcep tailgate vss vss nmos_rvt l=20n nfin=5 nf=1 m=30
Mtailn sourcen tailgate vss vss nmos_rvt l=20n nfin=5 nf=1 m=30
Rdegen sourcep sourcen {720*rfac} m=1
Cdegen sourcep sourcen {50f*cfac} m=1
Mfollowp vdd drainp outp vss nmos_slvt l=20n nfin=8 nf=1 m=80
Mfollown vdd drainn outn vss nmos_slvt l=20n nfin=8 nf=1 m=80
Msinkp outp ibias vss vss nmos_lvt l=20n nfin=5 nf=1 m=80
Msinkn outn ibias vss vss nmos_lvt l=20n nfin=5 nf=1 m=80
Rtop vdd vref {60k*rfac} m=1
Rbottom vref vss {40k*rfac} m=1
Cref vref vss {100f*cfac} m=1
Rsensep outp sense {10k*rfac} m=1
Rsensen outn sense {10k*rfac} m=1
Rtail vdd amp_tail {10k*rfac} m=1
Msense1 amp_mirror sense sense_mid vdd pmos_rvt l=20n nfin=8 nf=1 m=32
Msense2 sense_mid sense amp_tail vdd pmos_rvt l=20n nfin=8 nf=1 m=32
Mvref1 tailgate vref ref_mid vdd pmos_rvt l=20n nfin=8 nf=1 m=32
Mvref2 ref_mid vref amp_tail vdd pmos_rvt l=20n nfin=8 nf=1 m=32
Mmirror1 amp_mirror amp_mirror mirror_mid_a vss nmos_lvt l=20n nfin=32 nf=1 m=1
Mmirror2 mirror_mid_a amp_mirror mirror_source_a vss nmos_lvt l=20n nfin=32 nf=1 m=1
Mmirror3 tailgate amp_mirror mirror_mid_b vss nmos_lvt l=20n nfin=32 nf=1 m=1
Mmirror4 mirror_mid_b amp_mirror mirror_source_b vss nmos_lvt l=20n nfin=32 nf=1 m=1
Rmirrora mirror_source_a vss {5k*rfac} m=1
Rmirrorb mirror_source_b vss {5k*rfac} m=1
Ccomp tailgate vss {200f*cfac} m=1
Cw1 inp vss {0.15f*cfac} m=1
Cw2 inn vss {0.15f*cfac} m=1
Cw3 ibias vss {0.15f*cfac} m=1
Cw4 bias_mid vss {0.15f*cfac} m=1
Cw5 drainn vss {0.15f*cfac} m=1
Cw6 drainp vss {0.15f*cfac} m=1
Cw7 sourcep vss {0.15f*cfac} m=1
Cw8 sourcen vss {0.15f*cfac} m=1
Cw9 tailgate vss {0.15f*cfac} m=1
Cw10 vref vss {0.15f*cfac} m=1
Cw11 sense vss {0.15f*cfac} m=1
Cw12 amp_tail vss {0.15f*cfac} m=1
Cw13 sense_mid vss {0.15f*cfac} m=1
Cw14 ref_mid vss {0.15f*cfac} m=1
Cw15 amp_mirror vss {0.15f*cfac} m=1
Cw16 mirror_mid_a vss {0.15f*cfac} m=1
Cw17 mirror_mid_b vss {0.15f*cfac} m=1
Cw18 mirror_source_a vss {0.15f*cfac} m=1
Cw19 mirror_source_b vss {0.15f*cfac} m=1
Cw20 outp vss {0.15f*cfac*wire} m=1
Cw21 outn vss {0.15f*cfac*wire} m=1
.ends
