* fb_array: 16 x 16 fb_bitcell and the replica column
.include fb_bitcell.spice
.include fb_replica.spice

.subckt fb_array
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL RBL VDD VSS

* row 0
Xr0c0 BL0 BLB0 WL0 VDD VSS fb_bitcell
Xr0c1 BL1 BLB1 WL0 VDD VSS fb_bitcell
Xr0c2 BL2 BLB2 WL0 VDD VSS fb_bitcell
Xr0c3 BL3 BLB3 WL0 VDD VSS fb_bitcell
Xr0c4 BL4 BLB4 WL0 VDD VSS fb_bitcell
Xr0c5 BL5 BLB5 WL0 VDD VSS fb_bitcell
Xr0c6 BL6 BLB6 WL0 VDD VSS fb_bitcell
Xr0c7 BL7 BLB7 WL0 VDD VSS fb_bitcell
Xr0c8 BL8 BLB8 WL0 VDD VSS fb_bitcell
Xr0c9 BL9 BLB9 WL0 VDD VSS fb_bitcell
Xr0c10 BL10 BLB10 WL0 VDD VSS fb_bitcell
Xr0c11 BL11 BLB11 WL0 VDD VSS fb_bitcell
Xr0c12 BL12 BLB12 WL0 VDD VSS fb_bitcell
Xr0c13 BL13 BLB13 WL0 VDD VSS fb_bitcell
Xr0c14 BL14 BLB14 WL0 VDD VSS fb_bitcell
Xr0c15 BL15 BLB15 WL0 VDD VSS fb_bitcell

* row 1
Xr1c0 BL0 BLB0 WL1 VDD VSS fb_bitcell
Xr1c1 BL1 BLB1 WL1 VDD VSS fb_bitcell
Xr1c2 BL2 BLB2 WL1 VDD VSS fb_bitcell
Xr1c3 BL3 BLB3 WL1 VDD VSS fb_bitcell
Xr1c4 BL4 BLB4 WL1 VDD VSS fb_bitcell
Xr1c5 BL5 BLB5 WL1 VDD VSS fb_bitcell
Xr1c6 BL6 BLB6 WL1 VDD VSS fb_bitcell
Xr1c7 BL7 BLB7 WL1 VDD VSS fb_bitcell
Xr1c8 BL8 BLB8 WL1 VDD VSS fb_bitcell
Xr1c9 BL9 BLB9 WL1 VDD VSS fb_bitcell
Xr1c10 BL10 BLB10 WL1 VDD VSS fb_bitcell
Xr1c11 BL11 BLB11 WL1 VDD VSS fb_bitcell
Xr1c12 BL12 BLB12 WL1 VDD VSS fb_bitcell
Xr1c13 BL13 BLB13 WL1 VDD VSS fb_bitcell
Xr1c14 BL14 BLB14 WL1 VDD VSS fb_bitcell
Xr1c15 BL15 BLB15 WL1 VDD VSS fb_bitcell

* row 2
Xr2c0 BL0 BLB0 WL2 VDD VSS fb_bitcell
Xr2c1 BL1 BLB1 WL2 VDD VSS fb_bitcell
Xr2c2 BL2 BLB2 WL2 VDD VSS fb_bitcell
Xr2c3 BL3 BLB3 WL2 VDD VSS fb_bitcell
Xr2c4 BL4 BLB4 WL2 VDD VSS fb_bitcell
Xr2c5 BL5 BLB5 WL2 VDD VSS fb_bitcell
Xr2c6 BL6 BLB6 WL2 VDD VSS fb_bitcell
Xr2c7 BL7 BLB7 WL2 VDD VSS fb_bitcell
Xr2c8 BL8 BLB8 WL2 VDD VSS fb_bitcell
Xr2c9 BL9 BLB9 WL2 VDD VSS fb_bitcell
Xr2c10 BL10 BLB10 WL2 VDD VSS fb_bitcell
Xr2c11 BL11 BLB11 WL2 VDD VSS fb_bitcell
Xr2c12 BL12 BLB12 WL2 VDD VSS fb_bitcell
Xr2c13 BL13 BLB13 WL2 VDD VSS fb_bitcell
Xr2c14 BL14 BLB14 WL2 VDD VSS fb_bitcell
Xr2c15 BL15 BLB15 WL2 VDD VSS fb_bitcell

* row 3
Xr3c0 BL0 BLB0 WL3 VDD VSS fb_bitcell
Xr3c1 BL1 BLB1 WL3 VDD VSS fb_bitcell
Xr3c2 BL2 BLB2 WL3 VDD VSS fb_bitcell
Xr3c3 BL3 BLB3 WL3 VDD VSS fb_bitcell
Xr3c4 BL4 BLB4 WL3 VDD VSS fb_bitcell
Xr3c5 BL5 BLB5 WL3 VDD VSS fb_bitcell
Xr3c6 BL6 BLB6 WL3 VDD VSS fb_bitcell
Xr3c7 BL7 BLB7 WL3 VDD VSS fb_bitcell
Xr3c8 BL8 BLB8 WL3 VDD VSS fb_bitcell
Xr3c9 BL9 BLB9 WL3 VDD VSS fb_bitcell
Xr3c10 BL10 BLB10 WL3 VDD VSS fb_bitcell
Xr3c11 BL11 BLB11 WL3 VDD VSS fb_bitcell
Xr3c12 BL12 BLB12 WL3 VDD VSS fb_bitcell
Xr3c13 BL13 BLB13 WL3 VDD VSS fb_bitcell
Xr3c14 BL14 BLB14 WL3 VDD VSS fb_bitcell
Xr3c15 BL15 BLB15 WL3 VDD VSS fb_bitcell

* row 4
Xr4c0 BL0 BLB0 WL4 VDD VSS fb_bitcell
Xr4c1 BL1 BLB1 WL4 VDD VSS fb_bitcell
Xr4c2 BL2 BLB2 WL4 VDD VSS fb_bitcell
Xr4c3 BL3 BLB3 WL4 VDD VSS fb_bitcell
Xr4c4 BL4 BLB4 WL4 VDD VSS fb_bitcell
Xr4c5 BL5 BLB5 WL4 VDD VSS fb_bitcell
Xr4c6 BL6 BLB6 WL4 VDD VSS fb_bitcell
Xr4c7 BL7 BLB7 WL4 VDD VSS fb_bitcell
Xr4c8 BL8 BLB8 WL4 VDD VSS fb_bitcell
Xr4c9 BL9 BLB9 WL4 VDD VSS fb_bitcell
Xr4c10 BL10 BLB10 WL4 VDD VSS fb_bitcell
Xr4c11 BL11 BLB11 WL4 VDD VSS fb_bitcell
Xr4c12 BL12 BLB12 WL4 VDD VSS fb_bitcell
Xr4c13 BL13 BLB13 WL4 VDD VSS fb_bitcell
Xr4c14 BL14 BLB14 WL4 VDD VSS fb_bitcell
Xr4c15 BL15 BLB15 WL4 VDD VSS fb_bitcell

* row 5
Xr5c0 BL0 BLB0 WL5 VDD VSS fb_bitcell
Xr5c1 BL1 BLB1 WL5 VDD VSS fb_bitcell
Xr5c2 BL2 BLB2 WL5 VDD VSS fb_bitcell
Xr5c3 BL3 BLB3 WL5 VDD VSS fb_bitcell
Xr5c4 BL4 BLB4 WL5 VDD VSS fb_bitcell
Xr5c5 BL5 BLB5 WL5 VDD VSS fb_bitcell
Xr5c6 BL6 BLB6 WL5 VDD VSS fb_bitcell
Xr5c7 BL7 BLB7 WL5 VDD VSS fb_bitcell
Xr5c8 BL8 BLB8 WL5 VDD VSS fb_bitcell
Xr5c9 BL9 BLB9 WL5 VDD VSS fb_bitcell
Xr5c10 BL10 BLB10 WL5 VDD VSS fb_bitcell
Xr5c11 BL11 BLB11 WL5 VDD VSS fb_bitcell
Xr5c12 BL12 BLB12 WL5 VDD VSS fb_bitcell
Xr5c13 BL13 BLB13 WL5 VDD VSS fb_bitcell
Xr5c14 BL14 BLB14 WL5 VDD VSS fb_bitcell
Xr5c15 BL15 BLB15 WL5 VDD VSS fb_bitcell

* row 6
Xr6c0 BL0 BLB0 WL6 VDD VSS fb_bitcell
Xr6c1 BL1 BLB1 WL6 VDD VSS fb_bitcell
Xr6c2 BL2 BLB2 WL6 VDD VSS fb_bitcell
Xr6c3 BL3 BLB3 WL6 VDD VSS fb_bitcell
Xr6c4 BL4 BLB4 WL6 VDD VSS fb_bitcell
Xr6c5 BL5 BLB5 WL6 VDD VSS fb_bitcell
Xr6c6 BL6 BLB6 WL6 VDD VSS fb_bitcell
Xr6c7 BL7 BLB7 WL6 VDD VSS fb_bitcell
Xr6c8 BL8 BLB8 WL6 VDD VSS fb_bitcell
Xr6c9 BL9 BLB9 WL6 VDD VSS fb_bitcell
Xr6c10 BL10 BLB10 WL6 VDD VSS fb_bitcell
Xr6c11 BL11 BLB11 WL6 VDD VSS fb_bitcell
Xr6c12 BL12 BLB12 WL6 VDD VSS fb_bitcell
Xr6c13 BL13 BLB13 WL6 VDD VSS fb_bitcell
Xr6c14 BL14 BLB14 WL6 VDD VSS fb_bitcell
Xr6c15 BL15 BLB15 WL6 VDD VSS fb_bitcell

* row 7
Xr7c0 BL0 BLB0 WL7 VDD VSS fb_bitcell
Xr7c1 BL1 BLB1 WL7 VDD VSS fb_bitcell
Xr7c2 BL2 BLB2 WL7 VDD VSS fb_bitcell
Xr7c3 BL3 BLB3 WL7 VDD VSS fb_bitcell
Xr7c4 BL4 BLB4 WL7 VDD VSS fb_bitcell
Xr7c5 BL5 BLB5 WL7 VDD VSS fb_bitcell
Xr7c6 BL6 BLB6 WL7 VDD VSS fb_bitcell
Xr7c7 BL7 BLB7 WL7 VDD VSS fb_bitcell
Xr7c8 BL8 BLB8 WL7 VDD VSS fb_bitcell
Xr7c9 BL9 BLB9 WL7 VDD VSS fb_bitcell
Xr7c10 BL10 BLB10 WL7 VDD VSS fb_bitcell
Xr7c11 BL11 BLB11 WL7 VDD VSS fb_bitcell
Xr7c12 BL12 BLB12 WL7 VDD VSS fb_bitcell
Xr7c13 BL13 BLB13 WL7 VDD VSS fb_bitcell
Xr7c14 BL14 BLB14 WL7 VDD VSS fb_bitcell
Xr7c15 BL15 BLB15 WL7 VDD VSS fb_bitcell

* row 8
Xr8c0 BL0 BLB0 WL8 VDD VSS fb_bitcell
Xr8c1 BL1 BLB1 WL8 VDD VSS fb_bitcell
Xr8c2 BL2 BLB2 WL8 VDD VSS fb_bitcell
Xr8c3 BL3 BLB3 WL8 VDD VSS fb_bitcell
Xr8c4 BL4 BLB4 WL8 VDD VSS fb_bitcell
Xr8c5 BL5 BLB5 WL8 VDD VSS fb_bitcell
Xr8c6 BL6 BLB6 WL8 VDD VSS fb_bitcell
Xr8c7 BL7 BLB7 WL8 VDD VSS fb_bitcell
Xr8c8 BL8 BLB8 WL8 VDD VSS fb_bitcell
Xr8c9 BL9 BLB9 WL8 VDD VSS fb_bitcell
Xr8c10 BL10 BLB10 WL8 VDD VSS fb_bitcell
Xr8c11 BL11 BLB11 WL8 VDD VSS fb_bitcell
Xr8c12 BL12 BLB12 WL8 VDD VSS fb_bitcell
Xr8c13 BL13 BLB13 WL8 VDD VSS fb_bitcell
Xr8c14 BL14 BLB14 WL8 VDD VSS fb_bitcell
Xr8c15 BL15 BLB15 WL8 VDD VSS fb_bitcell

* row 9
Xr9c0 BL0 BLB0 WL9 VDD VSS fb_bitcell
Xr9c1 BL1 BLB1 WL9 VDD VSS fb_bitcell
Xr9c2 BL2 BLB2 WL9 VDD VSS fb_bitcell
Xr9c3 BL3 BLB3 WL9 VDD VSS fb_bitcell
Xr9c4 BL4 BLB4 WL9 VDD VSS fb_bitcell
Xr9c5 BL5 BLB5 WL9 VDD VSS fb_bitcell
Xr9c6 BL6 BLB6 WL9 VDD VSS fb_bitcell
Xr9c7 BL7 BLB7 WL9 VDD VSS fb_bitcell
Xr9c8 BL8 BLB8 WL9 VDD VSS fb_bitcell
Xr9c9 BL9 BLB9 WL9 VDD VSS fb_bitcell
Xr9c10 BL10 BLB10 WL9 VDD VSS fb_bitcell
Xr9c11 BL11 BLB11 WL9 VDD VSS fb_bitcell
Xr9c12 BL12 BLB12 WL9 VDD VSS fb_bitcell
Xr9c13 BL13 BLB13 WL9 VDD VSS fb_bitcell
Xr9c14 BL14 BLB14 WL9 VDD VSS fb_bitcell
Xr9c15 BL15 BLB15 WL9 VDD VSS fb_bitcell

* row 10
Xr10c0 BL0 BLB0 WL10 VDD VSS fb_bitcell
Xr10c1 BL1 BLB1 WL10 VDD VSS fb_bitcell
Xr10c2 BL2 BLB2 WL10 VDD VSS fb_bitcell
Xr10c3 BL3 BLB3 WL10 VDD VSS fb_bitcell
Xr10c4 BL4 BLB4 WL10 VDD VSS fb_bitcell
Xr10c5 BL5 BLB5 WL10 VDD VSS fb_bitcell
Xr10c6 BL6 BLB6 WL10 VDD VSS fb_bitcell
Xr10c7 BL7 BLB7 WL10 VDD VSS fb_bitcell
Xr10c8 BL8 BLB8 WL10 VDD VSS fb_bitcell
Xr10c9 BL9 BLB9 WL10 VDD VSS fb_bitcell
Xr10c10 BL10 BLB10 WL10 VDD VSS fb_bitcell
Xr10c11 BL11 BLB11 WL10 VDD VSS fb_bitcell
Xr10c12 BL12 BLB12 WL10 VDD VSS fb_bitcell
Xr10c13 BL13 BLB13 WL10 VDD VSS fb_bitcell
Xr10c14 BL14 BLB14 WL10 VDD VSS fb_bitcell
Xr10c15 BL15 BLB15 WL10 VDD VSS fb_bitcell

* row 11
Xr11c0 BL0 BLB0 WL11 VDD VSS fb_bitcell
Xr11c1 BL1 BLB1 WL11 VDD VSS fb_bitcell
Xr11c2 BL2 BLB2 WL11 VDD VSS fb_bitcell
Xr11c3 BL3 BLB3 WL11 VDD VSS fb_bitcell
Xr11c4 BL4 BLB4 WL11 VDD VSS fb_bitcell
Xr11c5 BL5 BLB5 WL11 VDD VSS fb_bitcell
Xr11c6 BL6 BLB6 WL11 VDD VSS fb_bitcell
Xr11c7 BL7 BLB7 WL11 VDD VSS fb_bitcell
Xr11c8 BL8 BLB8 WL11 VDD VSS fb_bitcell
Xr11c9 BL9 BLB9 WL11 VDD VSS fb_bitcell
Xr11c10 BL10 BLB10 WL11 VDD VSS fb_bitcell
Xr11c11 BL11 BLB11 WL11 VDD VSS fb_bitcell
Xr11c12 BL12 BLB12 WL11 VDD VSS fb_bitcell
Xr11c13 BL13 BLB13 WL11 VDD VSS fb_bitcell
Xr11c14 BL14 BLB14 WL11 VDD VSS fb_bitcell
Xr11c15 BL15 BLB15 WL11 VDD VSS fb_bitcell

* row 12
Xr12c0 BL0 BLB0 WL12 VDD VSS fb_bitcell
Xr12c1 BL1 BLB1 WL12 VDD VSS fb_bitcell
Xr12c2 BL2 BLB2 WL12 VDD VSS fb_bitcell
Xr12c3 BL3 BLB3 WL12 VDD VSS fb_bitcell
Xr12c4 BL4 BLB4 WL12 VDD VSS fb_bitcell
Xr12c5 BL5 BLB5 WL12 VDD VSS fb_bitcell
Xr12c6 BL6 BLB6 WL12 VDD VSS fb_bitcell
Xr12c7 BL7 BLB7 WL12 VDD VSS fb_bitcell
Xr12c8 BL8 BLB8 WL12 VDD VSS fb_bitcell
Xr12c9 BL9 BLB9 WL12 VDD VSS fb_bitcell
Xr12c10 BL10 BLB10 WL12 VDD VSS fb_bitcell
Xr12c11 BL11 BLB11 WL12 VDD VSS fb_bitcell
Xr12c12 BL12 BLB12 WL12 VDD VSS fb_bitcell
Xr12c13 BL13 BLB13 WL12 VDD VSS fb_bitcell
Xr12c14 BL14 BLB14 WL12 VDD VSS fb_bitcell
Xr12c15 BL15 BLB15 WL12 VDD VSS fb_bitcell

* row 13
Xr13c0 BL0 BLB0 WL13 VDD VSS fb_bitcell
Xr13c1 BL1 BLB1 WL13 VDD VSS fb_bitcell
Xr13c2 BL2 BLB2 WL13 VDD VSS fb_bitcell
Xr13c3 BL3 BLB3 WL13 VDD VSS fb_bitcell
Xr13c4 BL4 BLB4 WL13 VDD VSS fb_bitcell
Xr13c5 BL5 BLB5 WL13 VDD VSS fb_bitcell
Xr13c6 BL6 BLB6 WL13 VDD VSS fb_bitcell
Xr13c7 BL7 BLB7 WL13 VDD VSS fb_bitcell
Xr13c8 BL8 BLB8 WL13 VDD VSS fb_bitcell
Xr13c9 BL9 BLB9 WL13 VDD VSS fb_bitcell
Xr13c10 BL10 BLB10 WL13 VDD VSS fb_bitcell
Xr13c11 BL11 BLB11 WL13 VDD VSS fb_bitcell
Xr13c12 BL12 BLB12 WL13 VDD VSS fb_bitcell
Xr13c13 BL13 BLB13 WL13 VDD VSS fb_bitcell
Xr13c14 BL14 BLB14 WL13 VDD VSS fb_bitcell
Xr13c15 BL15 BLB15 WL13 VDD VSS fb_bitcell

* row 14
Xr14c0 BL0 BLB0 WL14 VDD VSS fb_bitcell
Xr14c1 BL1 BLB1 WL14 VDD VSS fb_bitcell
Xr14c2 BL2 BLB2 WL14 VDD VSS fb_bitcell
Xr14c3 BL3 BLB3 WL14 VDD VSS fb_bitcell
Xr14c4 BL4 BLB4 WL14 VDD VSS fb_bitcell
Xr14c5 BL5 BLB5 WL14 VDD VSS fb_bitcell
Xr14c6 BL6 BLB6 WL14 VDD VSS fb_bitcell
Xr14c7 BL7 BLB7 WL14 VDD VSS fb_bitcell
Xr14c8 BL8 BLB8 WL14 VDD VSS fb_bitcell
Xr14c9 BL9 BLB9 WL14 VDD VSS fb_bitcell
Xr14c10 BL10 BLB10 WL14 VDD VSS fb_bitcell
Xr14c11 BL11 BLB11 WL14 VDD VSS fb_bitcell
Xr14c12 BL12 BLB12 WL14 VDD VSS fb_bitcell
Xr14c13 BL13 BLB13 WL14 VDD VSS fb_bitcell
Xr14c14 BL14 BLB14 WL14 VDD VSS fb_bitcell
Xr14c15 BL15 BLB15 WL14 VDD VSS fb_bitcell

* row 15
Xr15c0 BL0 BLB0 WL15 VDD VSS fb_bitcell
Xr15c1 BL1 BLB1 WL15 VDD VSS fb_bitcell
Xr15c2 BL2 BLB2 WL15 VDD VSS fb_bitcell
Xr15c3 BL3 BLB3 WL15 VDD VSS fb_bitcell
Xr15c4 BL4 BLB4 WL15 VDD VSS fb_bitcell
Xr15c5 BL5 BLB5 WL15 VDD VSS fb_bitcell
Xr15c6 BL6 BLB6 WL15 VDD VSS fb_bitcell
Xr15c7 BL7 BLB7 WL15 VDD VSS fb_bitcell
Xr15c8 BL8 BLB8 WL15 VDD VSS fb_bitcell
Xr15c9 BL9 BLB9 WL15 VDD VSS fb_bitcell
Xr15c10 BL10 BLB10 WL15 VDD VSS fb_bitcell
Xr15c11 BL11 BLB11 WL15 VDD VSS fb_bitcell
Xr15c12 BL12 BLB12 WL15 VDD VSS fb_bitcell
Xr15c13 BL13 BLB13 WL15 VDD VSS fb_bitcell
Xr15c14 BL14 BLB14 WL15 VDD VSS fb_bitcell
Xr15c15 BL15 BLB15 WL15 VDD VSS fb_bitcell

* replica column at the far end of the wordlines
Xrep RWL RBL VDD VSS fb_replica

.ends fb_array
