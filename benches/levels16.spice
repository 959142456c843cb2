* ----------------------------------------------------------------------------------------------
* levels16.spice  The 16 DC input levels of the model bench's transients
* ----------------------------------------------------------------------------------------------
* VIN - VCM takes 16 levels evenly over -0.8..+0.8 V, alternating in sign, each from the middle of
* a hold; the first hold after release is not read. model_core.sp and model_net.sp drive the core
* and the network from these sources, and benches/rnm_bench.py reads its levels here.
VVCM vcm0 0 PWL(0 0 0.1u 1.5)
RVCM vcm0 vcm 100
VVIN vin0 0 PWL(0 0 0.1u 0.7 3.25u 0.7 3.252u 2.3 4.25u 2.3 4.252u 0.806667 5.25u 0.806667 5.252u
+ 2.19333 6.25u 2.19333 6.252u 0.913333 7.25u 0.913333 7.252u 2.08667 8.25u 2.08667 8.252u 1.02
+ 9.25u 1.02 9.252u 1.98 10.25u 1.98 10.252u 1.12667 11.25u 1.12667 11.252u 1.87333 12.25u 1.87333
+ 12.252u 1.23333 13.25u 1.23333 13.252u 1.76667 14.25u 1.76667 14.252u 1.34 15.25u 1.34 15.252u
+ 1.66 16.25u 1.66 16.252u 1.44667 17.25u 1.44667 17.252u 1.55333)
RVIN vin0 vin 1k
