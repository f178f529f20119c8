*-------------------------------------------------------------------------------
* mambra_ota.spice  NMOS-input five-transistor OTA
*-------------------------------------------------------------------------------
.subckt mambra_ota vdd vss inp inn out vbn

* input pair
XM1      d1     inp    tail   vss   sg13_lv_nmos w=16u     l=16u    ng=2   as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 256 um2 each for offset, no more: node B carries both pairs
XM2      out    inn    tail   vss   sg13_lv_nmos w=16u     l=16u    ng=2   as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load
XM3      d1     d1     vdd    vdd   sg13_lv_pmos w=20u     l=10u    ng=2   as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ Vsg 0.47 V at ss -40 C keeps d1 above the tail
XM4      out    d1     vdd    vdd   sg13_lv_pmos w=20u     l=10u    ng=2   as=6.8p ad=6.8p ps=40.68u pd=40.68u

* tail
XM5      tail   vbn    vss    vss   sg13_lv_nmos w=2u      l=12u    ng=1   as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice its bias diode, about 1 uA; 174 mV from triode at ff_hot
.ends mambra_ota
