Steering gate charge pulled VCN down
====================================

Each DISCH edge took the steering cascode's gate charge from VCN, which fell by 4.7 mV and took
about 2 us to recover, so the reference ran 0.2% slow. Narrow pass devices from VCN also turned
the steering cascode on over about 5 ns at ss_cold, a 0.39 mV step on VINT.

A 7.2/1 device on VCN, driven in opposition, returns the same charge, and the pass devices are
2 um wide. VCN moves by under 0.2 mV and the DISCH-on step is 0.17 mV.
