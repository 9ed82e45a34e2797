* Guard corners ahead of every edge of ticks 99 to 17, on the 1 ms grid from
* tframe, for decks whose figures depend on the steps at edges that switch no
* output. The guard in benches/sequencer.spice covers only the switching edges.
vguard_frames guard_frames 0 pwl(0 1 0.98u 0 1u 1 5.98u 0 6u 1 10.98u 0 11u 1 15.98u 0 16u 1 20.98u 0 21u 1
+ 25.98u 0 26u 1 30.98u 0 31u 1 35.98u 0 36u 1 40.98u 0 41u 1 45.98u 0 46u 1 50.98u 0 51u 1
+ 55.98u 0 56u 1 60.98u 0 61u 1 65.98u 0 66u 1 70.98u 0 71u 1 75.98u 0 76u 1 80.98u 0 81u 1
+ 85.98u 0 86u 1 90.98u 0 91u 1 95.98u 0 96u 1 100.98u 0 101u 1 105.98u 0 106u 1 110.98u 0
+ 111u 1 115.98u 0 116u 1 120.98u 0 121u 1 125.98u 0 126u 1 130.98u 0 131u 1 135.98u 0 136u 1
+ 140.98u 0 141u 1 145.98u 0 146u 1 150.98u 0 151u 1 155.98u 0 156u 1 160.98u 0 161u 1
+ 165.98u 0 166u 1 170.98u 0 171u 1 175.98u 0 176u 1 180.98u 0 181u 1 1000u 1) td={tframe-11u} r=0
rguard_frames guard_frames 0 1k
