* Osalume trim code pins

* drive one bit a pin from code, high at code_high
vt7 trim7 0 {code_high*(floor(code/128) - 2*floor(code/256))}
vt6 trim6 0 {code_high*(floor(code/64) - 2*floor(code/128))}
vt5 trim5 0 {code_high*(floor(code/32) - 2*floor(code/64))}
vt4 trim4 0 {code_high*(floor(code/16) - 2*floor(code/32))}
vt3 trim3 0 {code_high*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 0 {code_high*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 0 {code_high*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 0 {code_high*(code - 2*floor(code/2))}
