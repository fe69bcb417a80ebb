.subckt trim_dac VDD VSS RTB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 NBIAS

* PIN BUFFERS
* Each keeper holds an open or low pin at VSS while its inverter output is high, and lets go
* once the pin is driven high, so an open pin reads 0 and a high pin draws nothing.
XMkeep0 TRIM0 trim_n0 VSS VSS sg13_hv_nmos w=0.4u l=10u ; weak keeper, overdriven through 1 kOhm
XMinvp0 trim_n0 TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn0 trim_n0 TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMkeep1 TRIM1 trim_n1 VSS VSS sg13_hv_nmos w=0.4u l=10u ; weak keeper, overdriven through 1 kOhm
XMinvp1 trim_n1 TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn1 trim_n1 TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMkeep2 TRIM2 trim_n2 VSS VSS sg13_hv_nmos w=0.4u l=10u ; weak keeper, overdriven through 1 kOhm
XMinvp2 trim_n2 TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn2 trim_n2 TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMkeep3 TRIM3 trim_n3 VSS VSS sg13_hv_nmos w=0.4u l=10u ; weak keeper, overdriven through 1 kOhm
XMinvp3 trim_n3 TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn3 trim_n3 TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMkeep4 TRIM4 trim_n4 VSS VSS sg13_hv_nmos w=0.4u l=10u ; weak keeper, overdriven through 1 kOhm
XMinvp4 trim_n4 TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn4 trim_n4 TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMkeep5 TRIM5 trim_n5 VSS VSS sg13_hv_nmos w=0.4u l=10u ; weak keeper, overdriven through 1 kOhm
XMinvp5 trim_n5 TRIM5 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMinvn5 trim_n5 TRIM5 VSS VSS sg13_hv_nmos w=1u l=0.45u

* SWITCH DRIVERS
* Bits 0 to 4 bypass their segment when their pin is high. Bit 5 carries the code's sign, so its
* segment is in the string when TRIM5 is high and bypassed by the inverter output otherwise.
XMdrvp0 on0 trim_n0 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMdrvn0 on0 trim_n0 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMdrvp1 on1 trim_n1 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMdrvn1 on1 trim_n1 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMdrvp2 on2 trim_n2 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMdrvn2 on2 trim_n2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMdrvp3 on3 trim_n3 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMdrvn3 on3 trim_n3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XMdrvp4 on4 trim_n4 VDD VDD sg13_hv_pmos w=1u l=0.4u
XMdrvn4 on4 trim_n4 VSS VSS sg13_hv_nmos w=1u l=0.45u

* STRING
* Bit k is 2^k unit segments in series, from RTB down to VSS, the largest bits lowest, so the
* switches with the highest on-resistance see the lowest source voltage. Rtrim = (31 - t) units
* and the foot. A unit of 1u x 18.3u is about 4.8 kOhm, so RT, the foot and the string at t = 0
* add up to the untrimmed RT of 299.4 kOhm at tt, and the rows judged at t = 0 see the same IE
* at 27 C.
XR0_0 RTB bit0_low VSS rppd w=1u l=18.3u ; unit segment, 1 um wide for 1 % of width mismatch
XR1_0 bit0_low bit1_1 VSS rppd w=1u l=18.3u
XR1_1 bit1_1 bit1_low VSS rppd w=1u l=18.3u
XR2_0 bit1_low bit2_1 VSS rppd w=1u l=18.3u
XR2_1 bit2_1 bit2_2 VSS rppd w=1u l=18.3u
XR2_2 bit2_2 bit2_3 VSS rppd w=1u l=18.3u
XR2_3 bit2_3 bit2_low VSS rppd w=1u l=18.3u
XR3_0 bit2_low bit3_1 VSS rppd w=1u l=18.3u
XR3_1 bit3_1 bit3_2 VSS rppd w=1u l=18.3u
XR3_2 bit3_2 bit3_3 VSS rppd w=1u l=18.3u
XR3_3 bit3_3 bit3_4 VSS rppd w=1u l=18.3u
XR3_4 bit3_4 bit3_5 VSS rppd w=1u l=18.3u
XR3_5 bit3_5 bit3_6 VSS rppd w=1u l=18.3u
XR3_6 bit3_6 bit3_7 VSS rppd w=1u l=18.3u
XR3_7 bit3_7 bit3_low VSS rppd w=1u l=18.3u
XR4_0 bit3_low bit4_1 VSS rppd w=1u l=18.3u
XR4_1 bit4_1 bit4_2 VSS rppd w=1u l=18.3u
XR4_2 bit4_2 bit4_3 VSS rppd w=1u l=18.3u
XR4_3 bit4_3 bit4_4 VSS rppd w=1u l=18.3u
XR4_4 bit4_4 bit4_5 VSS rppd w=1u l=18.3u
XR4_5 bit4_5 bit4_6 VSS rppd w=1u l=18.3u
XR4_6 bit4_6 bit4_7 VSS rppd w=1u l=18.3u
XR4_7 bit4_7 bit4_8 VSS rppd w=1u l=18.3u
XR4_8 bit4_8 bit4_9 VSS rppd w=1u l=18.3u
XR4_9 bit4_9 bit4_10 VSS rppd w=1u l=18.3u
XR4_10 bit4_10 bit4_11 VSS rppd w=1u l=18.3u
XR4_11 bit4_11 bit4_12 VSS rppd w=1u l=18.3u
XR4_12 bit4_12 bit4_13 VSS rppd w=1u l=18.3u
XR4_13 bit4_13 bit4_14 VSS rppd w=1u l=18.3u
XR4_14 bit4_14 bit4_15 VSS rppd w=1u l=18.3u
XR4_15 bit4_15 bit4_low VSS rppd w=1u l=18.3u
XR5_0 bit4_low bit5_1 VSS rppd w=1u l=18.3u
XR5_1 bit5_1 bit5_2 VSS rppd w=1u l=18.3u
XR5_2 bit5_2 bit5_3 VSS rppd w=1u l=18.3u
XR5_3 bit5_3 bit5_4 VSS rppd w=1u l=18.3u
XR5_4 bit5_4 bit5_5 VSS rppd w=1u l=18.3u
XR5_5 bit5_5 bit5_6 VSS rppd w=1u l=18.3u
XR5_6 bit5_6 bit5_7 VSS rppd w=1u l=18.3u
XR5_7 bit5_7 bit5_8 VSS rppd w=1u l=18.3u
XR5_8 bit5_8 bit5_9 VSS rppd w=1u l=18.3u
XR5_9 bit5_9 bit5_10 VSS rppd w=1u l=18.3u
XR5_10 bit5_10 bit5_11 VSS rppd w=1u l=18.3u
XR5_11 bit5_11 bit5_12 VSS rppd w=1u l=18.3u
XR5_12 bit5_12 bit5_13 VSS rppd w=1u l=18.3u
XR5_13 bit5_13 bit5_14 VSS rppd w=1u l=18.3u
XR5_14 bit5_14 bit5_15 VSS rppd w=1u l=18.3u
XR5_15 bit5_15 bit5_16 VSS rppd w=1u l=18.3u
XR5_16 bit5_16 bit5_17 VSS rppd w=1u l=18.3u
XR5_17 bit5_17 bit5_18 VSS rppd w=1u l=18.3u
XR5_18 bit5_18 bit5_19 VSS rppd w=1u l=18.3u
XR5_19 bit5_19 bit5_20 VSS rppd w=1u l=18.3u
XR5_20 bit5_20 bit5_21 VSS rppd w=1u l=18.3u
XR5_21 bit5_21 bit5_22 VSS rppd w=1u l=18.3u
XR5_22 bit5_22 bit5_23 VSS rppd w=1u l=18.3u
XR5_23 bit5_23 bit5_24 VSS rppd w=1u l=18.3u
XR5_24 bit5_24 bit5_25 VSS rppd w=1u l=18.3u
XR5_25 bit5_25 bit5_26 VSS rppd w=1u l=18.3u
XR5_26 bit5_26 bit5_27 VSS rppd w=1u l=18.3u
XR5_27 bit5_27 bit5_28 VSS rppd w=1u l=18.3u
XR5_28 bit5_28 bit5_29 VSS rppd w=1u l=18.3u
XR5_29 bit5_29 bit5_30 VSS rppd w=1u l=18.3u
XR5_30 bit5_30 bit5_31 VSS rppd w=1u l=18.3u
XR5_31 bit5_31 foot VSS rppd w=1u l=18.3u

* FOOT
* An NMOS in triode with its gate at VDD closes the string, always on. Its resistance follows
* the channel's mobility, so IE rises at -40 C and falls at 85 C against the gain's own drift,
* which a code found once at 27 C cannot follow: the held code moved 0.2 to 0.7 dB nearer 8.0 dB
* at the cold and hot corners (trim_law, schematic, before the scale servo). Its spread over process and supply is a
* constant in dB that the search absorbs.
XMfoot foot VDD cut VSS sg13_hv_nmos w=1u l=13u ; about 45 kOhm at tt, 27 C (15 % of RT and the string at t = 0), -27 % at -40 C, +26 % at 85 C; its drop at the highest IE, about 0.1 V against 2.6 V of overdrive, moves it by under 2 %

* BIAS CUT
* An NMOS on NBIAS below the foot cuts IE and every copy of it when IBIAS is absent, where vi_tail's
* OTA, with no bias, drives its follower fully on.
XMcut cut NBIAS VSS VSS sg13_hv_nmos w=20u l=1u ; W/L 20, forty times the NBIAS master's, so it passes the highest IE with a small drop: 0.9 to 2.7 mV at mid control with t = 0 and 3.2 to 7.0 mV at the top of the range with t = +31, against 15 to 48 mV on the foot (law testbench at tt, ss_cold, ff_cold and ff_hot, nominal, run once on a copy); it adds to the foot's resistance and the search takes it up
Cw_cut cut VSS 5f ; estimated wire load

* BYPASS SWITCHES
* Each switch's width goes as 1/2^k, so its on-resistance is the same share of its segment
* (0.95 % at tt, from the string at t = +31), and the weights stay binary with the switches on.
XMsw0 RTB on0 bit0_low VSS sg13_hv_nmos w=32u l=0.45u
XMsw1 bit0_low on1 bit1_low VSS sg13_hv_nmos w=16u l=0.45u
XMsw2 bit1_low on2 bit2_low VSS sg13_hv_nmos w=8u l=0.45u
XMsw3 bit2_low on3 bit3_low VSS sg13_hv_nmos w=4u l=0.45u
XMsw4 bit3_low on4 bit4_low VSS sg13_hv_nmos w=2u l=0.45u
XMsw5 bit4_low trim_n5 foot VSS sg13_hv_nmos w=1u l=0.45u

* WIRE LOADS
Cw_RTB RTB VSS 5f ; estimated wire load
Cw_bit0_low bit0_low VSS 5f ; estimated wire load
Cw_bit1_low bit1_low VSS 5f ; estimated wire load
Cw_bit2_low bit2_low VSS 5f ; estimated wire load
Cw_bit3_low bit3_low VSS 5f ; estimated wire load
Cw_bit4_low bit4_low VSS 5f ; estimated wire load
Cw_foot foot VSS 5f ; estimated wire load
.ends trim_dac
