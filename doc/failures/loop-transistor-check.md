The transistor run of the loop bench could pass without any loop action. It started from preset with vctrl at 1.07 V at release, well above its lock value, so the VCO ran fast and the divider's lag shrank every cycle whether or not the pump corrected it. The check (32 tank cycles in each divider cycle and a shrinking offset) read that frequency offset as a correction of the right sign.

The transistor run now starts in lock, at the settling run's final vctrl with the corner's codes, and holds the pump off until the reference is placed on the divider. Four cycles follow with no step and four after the reference steps 1 ns early, and a second run, equal up to the step, steps it 1 ns late. Each step must move vctrl with its sign against the unstepped cycles and take back more offset, beyond their drift, than they drifted. A first try stepped back within the same run after four cycles, but the loop was still slewing from the first step, and the offset went on growing for several cycles while vctrl fell, so each step now starts from rest.
