* Input driver
.subckt driver VDD VSS VINP VINN VOP VON VCM IREF
xamp VDD VSS SUMP SUMN VOP VON VCM IREF ota
xnet VSS VINP SUMN VOP VINN SUMP VON gainnet
.ends driver
