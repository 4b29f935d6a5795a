power_up measure on output words of known value
.param code1=703 code2=703 decoy=0 eoc_count=2
.func level(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

* END OF CONVERSION
* eoc rises at 1531.75 ns and 2531.75 ns and stays high for one 62.5 ns
* cycle. With eoc_count=1 the second pulse is missing, with 0 both are.
vdd vdd 0 {vdd}
veoc eoc 0 pwl(0 0 1531.25n 0 1532.25n {vdd*(eoc_count > 0)} 1593.75n {vdd*(eoc_count > 0)} 1594.75n 0
+ 2531.25n 0 2532.25n {vdd*(eoc_count > 1)} 2593.75n {vdd*(eoc_count > 1)} 2594.75n 0)

* OUTPUT WORD
* Each word is set one cycle before its eoc, as the logic does. decoy is
* put on dout half way through each eoc pulse, so a reading taken late or
* on the falling edge of eoc sees it.
vdout9 dout9 0 pwl(0 0 1469n 0 1470n {level(code1, 512)} 1562n {level(code1, 512)} 1563n {level(decoy, 512)} 1600n {level(decoy, 512)}
+ 1601n {level(code1, 512)} 2469n {level(code1, 512)} 2470n {level(code2, 512)} 2562n {level(code2, 512)} 2563n {level(decoy, 512)})
vdout8 dout8 0 pwl(0 0 1469n 0 1470n {level(code1, 256)} 1562n {level(code1, 256)} 1563n {level(decoy, 256)} 1600n {level(decoy, 256)}
+ 1601n {level(code1, 256)} 2469n {level(code1, 256)} 2470n {level(code2, 256)} 2562n {level(code2, 256)} 2563n {level(decoy, 256)})
vdout7 dout7 0 pwl(0 0 1469n 0 1470n {level(code1, 128)} 1562n {level(code1, 128)} 1563n {level(decoy, 128)} 1600n {level(decoy, 128)}
+ 1601n {level(code1, 128)} 2469n {level(code1, 128)} 2470n {level(code2, 128)} 2562n {level(code2, 128)} 2563n {level(decoy, 128)})
vdout6 dout6 0 pwl(0 0 1469n 0 1470n {level(code1, 64)} 1562n {level(code1, 64)} 1563n {level(decoy, 64)} 1600n {level(decoy, 64)}
+ 1601n {level(code1, 64)} 2469n {level(code1, 64)} 2470n {level(code2, 64)} 2562n {level(code2, 64)} 2563n {level(decoy, 64)})
vdout5 dout5 0 pwl(0 0 1469n 0 1470n {level(code1, 32)} 1562n {level(code1, 32)} 1563n {level(decoy, 32)} 1600n {level(decoy, 32)}
+ 1601n {level(code1, 32)} 2469n {level(code1, 32)} 2470n {level(code2, 32)} 2562n {level(code2, 32)} 2563n {level(decoy, 32)})
vdout4 dout4 0 pwl(0 0 1469n 0 1470n {level(code1, 16)} 1562n {level(code1, 16)} 1563n {level(decoy, 16)} 1600n {level(decoy, 16)}
+ 1601n {level(code1, 16)} 2469n {level(code1, 16)} 2470n {level(code2, 16)} 2562n {level(code2, 16)} 2563n {level(decoy, 16)})
vdout3 dout3 0 pwl(0 0 1469n 0 1470n {level(code1, 8)} 1562n {level(code1, 8)} 1563n {level(decoy, 8)} 1600n {level(decoy, 8)}
+ 1601n {level(code1, 8)} 2469n {level(code1, 8)} 2470n {level(code2, 8)} 2562n {level(code2, 8)} 2563n {level(decoy, 8)})
vdout2 dout2 0 pwl(0 0 1469n 0 1470n {level(code1, 4)} 1562n {level(code1, 4)} 1563n {level(decoy, 4)} 1600n {level(decoy, 4)}
+ 1601n {level(code1, 4)} 2469n {level(code1, 4)} 2470n {level(code2, 4)} 2562n {level(code2, 4)} 2563n {level(decoy, 4)})
vdout1 dout1 0 pwl(0 0 1469n 0 1470n {level(code1, 2)} 1562n {level(code1, 2)} 1563n {level(decoy, 2)} 1600n {level(decoy, 2)}
+ 1601n {level(code1, 2)} 2469n {level(code1, 2)} 2470n {level(code2, 2)} 2562n {level(code2, 2)} 2563n {level(decoy, 2)})
vdout0 dout0 0 pwl(0 0 1469n 0 1470n {level(code1, 1)} 1562n {level(code1, 1)} 1563n {level(decoy, 1)} 1600n {level(decoy, 1)}
+ 1601n {level(code1, 1)} 2469n {level(code1, 1)} 2470n {level(code2, 1)} 2562n {level(code2, 1)} 2563n {level(decoy, 1)})
