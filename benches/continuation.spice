* DC sweep continuation under the HSPICE mode
* In HSPICE compatibility mode ngspice solves every point of a dc sweep as a new operating point from
* its junction start, and the module needs gmin stepping from there, about 0.1 s a point. A circuit
* with an event-driven instance takes the mixed-mode path instead, which starts each point from the
* last solution and falls back to a full operating point only where that fails.
Vcontinuation continuation 0 0
Acontinuation [continuation] [continuation_d] continuation_bridge
.model continuation_bridge adc_bridge(in_low=0.5 in_high=0.6)
