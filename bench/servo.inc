* Open-loop benches: a DC servo holds OUT at VDD/2 by moving INN around the common mode cm.
* It integrates OUT - VDD/2 (1 uS into 1 F, 1 Gohm leak: DC gain 1000); with the amplifier's
* gain of about 1e5 its loop crosses unity near 0.02 Hz, far below every frequency measured.
* INN stays within 0.3 V of cm (tanh), so no false operating point far outside the rails.
Gsv 0 svs out mid 1u
Csv svs 0 1
Rsv svs 0 1e9
Bsv inn_drv 0 V = V(cm) + 0.3*tanh(V(svs)/0.3)
Rinn inn_drv inn 1k
