.subckt sonchaos VDD VSS iref clk rst_n count_start trim0 trim1 trim2 trim3 rnd rnd_valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count_done

xbias VDD VSS iref trim0 trim1 trim2 trim3 a b ima irep ivref imv ich iring sonchaos_bias
xchaos VDD VSS ich ima a b sonchaos_chaos
xmvib VDD VSS a b irep ivref imv vg vg slow sonchaos_mvib
xring VDD VSS iring fast sonchaos_ring

xlogic VDD VSS clk rst_n slow fast count_start rnd rnd_valid
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count_done
+ sonchaos_logic

.ends sonchaos
