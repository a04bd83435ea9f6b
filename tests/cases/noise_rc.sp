* Lone reset network for the noise arithmetic
* 55 kOhm and 1 pF at 27 C: kT/C gives 64.4 uV rms whatever the resistance
vin in 0 dc 0 ac 1
r1 in y 55k
c1 y 0 1p
* a second pair, so device totals can be summed against the grand total
r2 in z 20k
r3 z 0 20k
c2 z 0 1p
.control
noise v(y) vin dec 20 1k 100g 1
print all > noise_rc.txt
noise v(z) vin dec 20 1k 100g 1
print all > noise_pair.txt
.endc
.end
