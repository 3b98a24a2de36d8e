The band switches were sized at 0.5 um per fF with 64 tail units, to take less swing from the tank. The
vco bench's plain start run stopped in ngspice's operating point at ss_125C_1v71 and at the slow and cold
crossing ("out of range for cosh" on the kit's varactor model), so no swing was measured and the change
was left out. Details are in doc/failures/vco-bank-shift.md.
