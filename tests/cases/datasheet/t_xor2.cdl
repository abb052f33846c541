* t_xor2 (test case): ports only matter to the datasheet pin check
.subckt t_xor2 A B Y VGND VNB VPB
+ VPWR VDDL
.ends
