Skew probe: thick pull-down against thick load at mid-rail, kit sections mos_ss and mos_sf

* PROBES
* Each kit section is loaded inside its own subcircuit so that its parameters
* and models stay local, which lets both sections run in one deck.
.subckt probe_ss vdd vddh pulldown load
.lib cornerMOShv.lib mos_ss
Xpulldown pulldown vdd 0 0 sg13_hv_nmos w=1.0u l=0.45u ng=1
Xload load 0 vddh vddh sg13_hv_pmos w=0.3u l=0.45u ng=1
.ends

.subckt probe_sf vdd vddh pulldown load
.lib cornerMOShv.lib mos_sf
Xpulldown pulldown vdd 0 0 sg13_hv_nmos w=1.0u l=0.45u ng=1
Xload load 0 vddh vddh sg13_hv_pmos w=0.3u l=0.45u ng=1
.ends

* SUPPLIES
Vvdd vdd 0 1.08
Vvddh vddh 0 3.6

* MID-RAIL DRAINS
Vpulldown_ss pulldown_ss 0 1.8
Vload_ss load_ss 0 1.8
Vpulldown_sf pulldown_sf 0 1.8
Vload_sf load_sf 0 1.8

Xss vdd vddh pulldown_ss load_ss probe_ss
Xsf vdd vddh pulldown_sf load_sf probe_sf

.control
set num_threads=1
echo "section temp_C pulldown_uA load_uA ratio"
foreach temperature -40 25 125
  option temp=$temperature
  op
  let pulldown_ss = -1e6 * i(vpulldown_ss)
  let load_ss = 1e6 * i(vload_ss)
  let ratio_ss = pulldown_ss / load_ss
  let pulldown_sf = -1e6 * i(vpulldown_sf)
  let load_sf = 1e6 * i(vload_sf)
  let ratio_sf = pulldown_sf / load_sf
  echo "mos_ss $temperature $&pulldown_ss $&load_ss $&ratio_ss"
  echo "mos_sf $temperature $&pulldown_sf $&load_sf $&ratio_sf"
end
.endc

.end
