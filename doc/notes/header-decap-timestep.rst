MOS decoupling stalled the column's transient
=============================================

With three 10/10 NMOS gate capacitors on VDDL, the column with the controller in transistors
stopped with 'timestep too small' at the first clock edges. Smaller gate capacitors or a MIM
capacitor ran, so the decoupling is twelve 5/5 devices.

The bench's clock, gated through a kit AND gate and buffer, then stopped the run at a later
clock edge in the same way, while a clock fed through 1 kOhm ran through. The benches now feed
the clock as a piecewise-linear source, stopped in standby, through 1 kOhm and a wire load.

Later runs showed that neither change removed the failure, which came back at other edges. Its
cause is in how ngspice retries a step with the kit's MOS model under OSDI
(controller-timestep.rst). The smaller decoupling devices and the resistor-fed clock are kept.
