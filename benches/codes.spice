* TRIM CODE INPUTS, static
VCIN5 CIN5 0 {vdd*(1-floor(code/32)%2)}
VCIN4 CIN4 0 {vdd*(1-floor(code/16)%2)}
VCIN3 CIN3 0 {vdd*(1-floor(code/8)%2)}
VCIN2 CIN2 0 {vdd*(1-floor(code/4)%2)}
VCIN1 CIN1 0 {vdd*(1-floor(code/2)%2)}
VCIN0 CIN0 0 {vdd*(1-floor(code/1)%2)}
