# Step cases of the settling model against ngspice: each half's capacitors in F, the differential step in V
set cases {
    linear  {ci 4.17e-12 cs 10.04e-12 cload 2e-12 step 0.01}
    design  {ci 4.17e-12 cs 10.04e-12 cload 2e-12 step 0.24}
    slewing {ci 4e-12    cs 8e-12     cload 2e-12 step 0.42}
    phase_a {ci 8.32e-12 cs 2.08e-12  cload 3.04e-12 step 0.32}
    phase_b {ci 4.16e-12 cs 1.25e-12  cload 2e-12 step 0.128}
}
