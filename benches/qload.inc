* Output loads of the macro benches: each Q drives a kit inverter, as a user's logic would.
XL0 qb0 Q0 VDRV 0 sg13g2_inv_1
XL1 qb1 Q1 VDRV 0 sg13g2_inv_1
XL2 qb2 Q2 VDRV 0 sg13g2_inv_1
XL3 qb3 Q3 VDRV 0 sg13g2_inv_1
XL4 qb4 Q4 VDRV 0 sg13g2_inv_1
XL5 qb5 Q5 VDRV 0 sg13g2_inv_1
XL6 qb6 Q6 VDRV 0 sg13g2_inv_1
XL7 qb7 Q7 VDRV 0 sg13g2_inv_1
XL8 qb8 Q8 VDRV 0 sg13g2_inv_1
XL9 qb9 Q9 VDRV 0 sg13g2_inv_1
XL10 qb10 Q10 VDRV 0 sg13g2_inv_1
XL11 qb11 Q11 VDRV 0 sg13g2_inv_1
XL12 qb12 Q12 VDRV 0 sg13g2_inv_1
XL13 qb13 Q13 VDRV 0 sg13g2_inv_1
XL14 qb14 Q14 VDRV 0 sg13g2_inv_1
XL15 qb15 Q15 VDRV 0 sg13g2_inv_1
