* cocap_pump, written by cocap::size pump -vin 1.8 -vout 3 -iload 200u -fclk 10meg -ripple 30m, do not edit

.subckt cocap_pump vin vout clock vss
xrefresh1 top_a top_b vin vss cocap_pump_refresh
xrefresh2 top_a top_b vin vss cocap_pump_refresh
xtransfer1 top_a top_b vout cocap_pump_transfer
xtransfer2 top_a top_b vout cocap_pump_transfer
xprecharge vin vout vss cocap_pump_precharge
xfly_a1 top_a bottom_a cocap_cmim_large
xfly_b1 top_b bottom_b cocap_cmim_large
xfly_a2 top_a bottom_a cocap_cmim_large
xfly_b2 top_b bottom_b cocap_cmim_large
xfly_a3 top_a bottom_a cocap_cmim_large
xfly_b3 top_b bottom_b cocap_cmim_large
xfly_a4 top_a bottom_a cocap_cmim_large
xfly_b4 top_b bottom_b cocap_cmim_large
xfly_a5 top_a bottom_a cocap_cmim_large
xfly_b5 top_b bottom_b cocap_cmim_large
xfly_a6 top_a bottom_a cocap_cmim_large
xfly_b6 top_b bottom_b cocap_cmim_large
xfly_a7 top_a bottom_a cocap_cmim_large
xfly_b7 top_b bottom_b cocap_cmim_large
xfly_a8 top_a bottom_a cocap_cmim_large
xfly_b8 top_b bottom_b cocap_cmim_large
xfly_a9 top_a bottom_a cocap_cmim_large
xfly_b9 top_b bottom_b cocap_cmim_large
xfly_a10 top_a bottom_a cocap_cmim_large
xfly_b10 top_b bottom_b cocap_cmim_large
xfly_a11 top_a bottom_a cocap_cmim_large
xfly_b11 top_b bottom_b cocap_cmim_large
xfly_a12 top_a bottom_a cocap_cmim_large
xfly_b12 top_b bottom_b cocap_cmim_large
xfly_a13 top_a bottom_a cocap_cmim_large
xfly_b13 top_b bottom_b cocap_cmim_large
xfly_a14 top_a bottom_a cocap_cmim_large
xfly_b14 top_b bottom_b cocap_cmim_large
xfly_a15 top_a bottom_a cocap_cmim_large
xfly_b15 top_b bottom_b cocap_cmim_large
xfly_a16 top_a bottom_a cocap_cmim_large
xfly_b16 top_b bottom_b cocap_cmim_large
xfly_a17 top_a bottom_a cocap_cmim_large
xfly_b17 top_b bottom_b cocap_cmim_large
xfly_a18 top_a bottom_a cocap_cmim_large
xfly_b18 top_b bottom_b cocap_cmim_large
xfly_a19 top_a bottom_a cocap_cmim_large
xfly_b19 top_b bottom_b cocap_cmim_large
xfly_a20 top_a bottom_a cocap_cmim_large
xfly_b20 top_b bottom_b cocap_cmim_large
xfly_a21 top_a bottom_a cocap_cmim_large
xfly_b21 top_b bottom_b cocap_cmim_large
xfly_a22 top_a bottom_a cocap_cmim_large
xfly_b22 top_b bottom_b cocap_cmim_large
xfly_a23 top_a bottom_a cocap_cmim_large
xfly_b23 top_b bottom_b cocap_cmim_large
xfly_a24 top_a bottom_a cocap_cmim_large
xfly_b24 top_b bottom_b cocap_cmim_large
xfly_a25 top_a bottom_a cocap_cmim_large
xfly_b25 top_b bottom_b cocap_cmim_large
xfly_a26 top_a bottom_a cocap_cmim_large
xfly_b26 top_b bottom_b cocap_cmim_large
xfly_a27 top_a bottom_a cocap_cmim_large
xfly_b27 top_b bottom_b cocap_cmim_large
xfly_a28 top_a bottom_a cocap_cmim_large
xfly_b28 top_b bottom_b cocap_cmim_large
xfly_a29 top_a bottom_a cocap_cmim_large
xfly_b29 top_b bottom_b cocap_cmim_large
xfly_a30 top_a bottom_a cocap_cmim_large
xfly_b30 top_b bottom_b cocap_cmim_large
xfly_a31 top_a bottom_a cocap_cmim_large
xfly_b31 top_b bottom_b cocap_cmim_large
xfly_a32 top_a bottom_a cocap_cmim_large
xfly_b32 top_b bottom_b cocap_cmim_large
xfly_a33 top_a bottom_a cocap_cmim_large
xfly_b33 top_b bottom_b cocap_cmim_large
xfly_a34 top_a bottom_a cocap_cmim_large
xfly_b34 top_b bottom_b cocap_cmim_large
xfly_a35 top_a bottom_a cocap_cmim_large
xfly_b35 top_b bottom_b cocap_cmim_large
xfly_a36 top_a bottom_a cocap_cmim_large
xfly_b36 top_b bottom_b cocap_cmim_large
xfly_a37 top_a bottom_a cocap_cmim_large
xfly_b37 top_b bottom_b cocap_cmim_large
xout1 vout vin cocap_cmim_large
xout2 vout vin cocap_cmim_large
xout3 vout vin cocap_cmim_large
xout4 vout vin cocap_cmim_large
xout5 vout vin cocap_cmim_large
xout6 vout vin cocap_cmim_large
xout7 vout vin cocap_cmim_large
xout8 vout vin cocap_cmim_large
xout9 vout vin cocap_cmim_large
xout10 vout vin cocap_cmim_large
xout11 vout vin cocap_cmim_large
xout12 vout vin cocap_cmim_large
xout13 vout vin cocap_cmim_large
xout14 vout vin cocap_cmim_large
xout15 vout vin cocap_cmim_large
xout16 vout vin cocap_cmim_large
xout17 vout vin cocap_cmim_large
xout18 vout vin cocap_cmim_large
xout19 vout vin cocap_cmim_large
xout20 vout vin cocap_cmim_large
xout21 vout vin cocap_cmim_large
xout22 vout vin cocap_cmim_large
xout23 vout vin cocap_cmim_large
xout24 vout vin cocap_cmim_large
xout25 vout vin cocap_cmim_large
xout26 vout vin cocap_cmim_large
xout27 vout vin cocap_cmim_large
xout28 vout vin cocap_cmim_large
xout29 vout vin cocap_cmim_large
xout30 vout vin cocap_cmim_large
xout31 vout vin cocap_cmim_large
xout32 vout vin cocap_cmim_large
xout33 vout vin cocap_cmim_large
xout34 vout vin cocap_cmim_large
xout35 vout vin cocap_cmim_large
xout36 vout vin cocap_cmim_large
xout37 vout vin cocap_cmim_large
xout38 vout vin cocap_cmim_large
xout39 vout vin cocap_cmim_large
xout40 vout vin cocap_cmim_large
xout41 vout vin cocap_cmim_large
xout42 vout vin cocap_cmim_large
xout43 vout vin cocap_cmim_large
xout44 vout vin cocap_cmim_large
xout45 vout vin cocap_cmim_large
xout46 vout vin cocap_cmim_large
xout47 vout vin cocap_cmim_large
xout48 vout vin cocap_cmim_large
xout49 vout vin cocap_cmim_large
xout50 vout vin cocap_cmim_large
xout51 vout vin cocap_cmim_large
xout52 vout vin cocap_cmim_large
xout53 vout vin cocap_cmim_large
xout54 vout vin cocap_cmim_large
xout55 vout vin cocap_cmim_large
xout56 vout vin cocap_cmim_large
xout57 vout vin cocap_cmim_large
xout58 vout vin cocap_cmim_large
xout59 vout vin cocap_cmim_large
xout60 vout vin cocap_cmim_large
xout61 vout vin cocap_cmim_large
xout62 vout vin cocap_cmim_large
xout63 vout vin cocap_cmim_large
xout64 vout vin cocap_cmim_large
xout65 vout vin cocap_cmim_large
xout66 vout vin cocap_cmim_large
xout67 vout vin cocap_cmim_large
xout68 vout vin cocap_cmim_large
xout69 vout vin cocap_cmim_large
xout70 vout vin cocap_cmim_large
xout71 vout vin cocap_cmim_large
xout72 vout vin cocap_cmim_large
xout73 vout vin cocap_cmim_large
xout74 vout vin cocap_cmim_large
xout75 vout vin cocap_cmim_large
xout76 vout vin cocap_cmim_large
xout77 vout vin cocap_cmim_large
xout78 vout vin cocap_cmim_large
xout79 vout vin cocap_cmim_large
xout80 vout vin cocap_cmim_large
xout81 vout vin cocap_cmim_large
xout82 vout vin cocap_cmim_large
xout83 vout vin cocap_cmim_large
xout84 vout vin cocap_cmim_large
xout85 vout vin cocap_cmim_large
xout86 vout vin cocap_cmim_large
xout87 vout vin cocap_cmim_large
xout88 vout vin cocap_cmim_large
xout89 vout vin cocap_cmim_large
xout90 vout vin cocap_cmim_large
xout91 vout vin cocap_cmim_large
xout92 vout vin cocap_cmim_large
xout93 vout vin cocap_cmim_large
xout94 vout vin cocap_cmim_large
xout95 vout vin cocap_cmim_large
xout96 vout vin cocap_cmim_large
xout97 vout vin cocap_cmim_large
xout98 vout vin cocap_cmim_large
xclock_invert clock clock_b vin vss cocap_pump_inverter
xdrive_a_1_1 clock_b drive_a_1 vin vss cocap_pump_inverter
xdrive_a_2_1 drive_a_1 bottom_a vin vss cocap_pump_inverter
xdrive_a_2_2 drive_a_1 bottom_a vin vss cocap_pump_inverter
xdrive_b_1_1 clock drive_b_1 vin vss cocap_pump_inverter
xdrive_b_2_1 drive_b_1 bottom_b vin vss cocap_pump_inverter
xdrive_b_2_2 drive_b_1 bottom_b vin vss cocap_pump_inverter
.ends
