* small junction diode for the pool tests
.model dload d is=1e-14 n=1.05 cjo=2f rs=10
