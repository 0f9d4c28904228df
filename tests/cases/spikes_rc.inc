* synthetic regulator for the spike bench: 1.4 V behind a series resistor, and the output capacitor
.param vdd=1.8 vsource=1.4 rfeed=100 cout=300p

.subckt ldo vdd vss vref en vout vsns
vsource source vss {vsource}
rfeed source vout {rfeed}
cout vout vss {cout}
.ends
