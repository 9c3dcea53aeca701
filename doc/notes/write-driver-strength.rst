Write drivers lost to sixteen cells at ff_hot
=============================================

The inl bench writes 0xFFFF with every wordline high at once. On the CI run at commit 9e4cb23 (run A in the README), at ff_hot every
weight stayed at 0, so VINT did not move with k (0.4129 V at k = 0, 0.4124 V at k = 16) and the
INL fit refused the table. The codes bench, whose writes flip at most seven cells together, and
the inl bench at tt and ss_cold were not affected.

Cause: the write drivers were a kit buf_2 on BLW and an inv_2 on BLWB. With sixteen cells
holding 0 and their access devices on, the cells' pull-down devices held BLW at 0.12 V and their
pull-ups held BLWB at 0.52 V, so no cell flipped (1 us cut of the inl bench at ff_hot).

Fix: buf_8 and inv_8. In the same cut at ff_hot, buf_4 and inv_4 already wrote all sixteen
cells, and buf_8 and inv_8 write them with VDDL dipping by 41 mV at the WD edge; at ss_cold
buf_8 and inv_8 write them with a 16 mV dip. The drivers sit on VDDL, so they draw nothing in
standby.
