* sample_switch: nmos switch from g1 to x with a half-size dummy on each side ({{ kit.name }})
.subckt sample_switch g1 x cp cpb vss
XMS g1 cp x vss {{ nmos.name }} {{ kit.size(main.w, main.l) }}
XDG g1 cpb g1 vss {{ nmos.name }} {{ kit.size(dummy.w, dummy.l) }}
XDX x cpb x vss {{ nmos.name }} {{ kit.size(dummy.w, dummy.l) }}
.ends sample_switch
