* Bootstrapped switch from VIN to CT

* Run the switch on while CT rises from 1.0 V to VIN and falls back, with its gate held
* 2.6 V above CT, and turn it off at CT = 1.0 V. The gate rests at gate_rest while the
* source and drain sit at ct_rest, which the test sets.
VIN vin 0 2.6
VCT ct 0 PWL(0 1.0 2n 1.0 4n 2.6 6n 2.6 8n 1.0 10n 1.0 11n {ct_rest} 14n {ct_rest})
VGATE g 0 PWL(0 1.0 1n 1.0 1.5n 3.6 2n 3.6 4n 5.2 6n 5.2 8n 3.6 9n 3.6 9.5n 1.0 10n 1.0 11n {gate_rest} 14n {gate_rest})
VDRAIN d 0 PWL(0 2.6 10n 2.6 11n {ct_rest} 14n {ct_rest})
XM1 d g ct 0 sg13_hv_nmos w=10u l=0.45u ng=1
