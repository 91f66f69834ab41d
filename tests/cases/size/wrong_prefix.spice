* tail current typed with the wrong prefix
XM1 d g s b sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ size:sink@1meg
