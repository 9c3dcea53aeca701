VCN slow to recover when every row switches on
==============================================

With 16 rows switching on at the START edge, VCN recovered through about 5 pF of cascode gates,
and the bitline current was 0.06% high at the end of SETTLE at ff_hot.

The VCN chain now runs at 400 nA with 9 devices (was 200 nA with 18). The bitline current at the
end of SETTLE is within 0.003% of its final value at every corner.
