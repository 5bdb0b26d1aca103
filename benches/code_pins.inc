* trim code pins through 1 kOhm from static levels, each bit taken from the parameter code

vcode6 codesrc6 0 {vdd*(floor(code/64)-2*floor(code/128))}
rcode6 codesrc6 code6 1k
vcode5 codesrc5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rcode5 codesrc5 code5 1k
vcode4 codesrc4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode4 codesrc4 code4 1k
vcode3 codesrc3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rcode3 codesrc3 code3 1k
vcode2 codesrc2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rcode2 codesrc2 code2 1k
vcode1 codesrc1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode1 codesrc1 code1 1k
vcode0 codesrc0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rcode0 codesrc0 code0 1k
