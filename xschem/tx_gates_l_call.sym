v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist tx_gates_l m=@m"
template="name=A1 m=1 spiceprefix=X"}
V {}
S {}
E {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in_up dir=inout}
T {in_up} -30 -5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=in_down dir=inout}
T {in_down} -30 15 0 0 0.1 0.1 {}
B 5 -42.5 37.5 -37.5 42.5 {name=zpu0 dir=inout}
T {zpu0} -30 35 0 0 0.1 0.1 {}
B 5 -42.5 57.5 -37.5 62.5 {name=zpu1 dir=inout}
T {zpu1} -30 55 0 0 0.1 0.1 {}
B 5 -42.5 77.5 -37.5 82.5 {name=zpu2 dir=inout}
T {zpu2} -30 75 0 0 0.1 0.1 {}
B 5 -42.5 97.5 -37.5 102.5 {name=zpu3 dir=inout}
T {zpu3} -30 95 0 0 0.1 0.1 {}
B 5 -42.5 117.5 -37.5 122.5 {name=zpu4 dir=inout}
T {zpu4} -30 115 0 0 0.1 0.1 {}
B 5 -42.5 137.5 -37.5 142.5 {name=zpd0_n dir=inout}
T {zpd0_n} -30 135 0 0 0.1 0.1 {}
B 5 -42.5 157.5 -37.5 162.5 {name=zpd1_n dir=inout}
T {zpd1_n} -30 155 0 0 0.1 0.1 {}
B 5 -42.5 177.5 -37.5 182.5 {name=zpd2_n dir=inout}
T {zpd2_n} -30 175 0 0 0.1 0.1 {}
B 5 -42.5 197.5 -37.5 202.5 {name=zpd3_n dir=inout}
T {zpd3_n} -30 195 0 0 0.1 0.1 {}
B 5 -42.5 217.5 -37.5 222.5 {name=zpd4_n dir=inout}
T {zpd4_n} -30 215 0 0 0.1 0.1 {}
B 5 -42.5 237.5 -37.5 242.5 {name=up_base dir=inout}
T {up_base} -30 235 0 0 0.1 0.1 {}
B 5 -42.5 257.5 -37.5 262.5 {name=up0 dir=inout}
T {up0} -30 255 0 0 0.1 0.1 {}
B 5 -42.5 277.5 -37.5 282.5 {name=up1 dir=inout}
T {up1} -30 275 0 0 0.1 0.1 {}
B 5 -42.5 297.5 -37.5 302.5 {name=up2 dir=inout}
T {up2} -30 295 0 0 0.1 0.1 {}
B 5 -42.5 317.5 -37.5 322.5 {name=up3 dir=inout}
T {up3} -30 315 0 0 0.1 0.1 {}
B 5 -42.5 337.5 -37.5 342.5 {name=up4 dir=inout}
T {up4} -30 335 0 0 0.1 0.1 {}
B 5 -42.5 357.5 -37.5 362.5 {name=down_base dir=inout}
T {down_base} -30 355 0 0 0.1 0.1 {}
B 5 -42.5 377.5 -37.5 382.5 {name=down0 dir=inout}
T {down0} -30 375 0 0 0.1 0.1 {}
B 5 -42.5 397.5 -37.5 402.5 {name=down1 dir=inout}
T {down1} -30 395 0 0 0.1 0.1 {}
B 5 -42.5 417.5 -37.5 422.5 {name=down2 dir=inout}
T {down2} -30 415 0 0 0.1 0.1 {}
B 5 -42.5 437.5 -37.5 442.5 {name=down3 dir=inout}
T {down3} -30 435 0 0 0.1 0.1 {}
B 5 -42.5 457.5 -37.5 462.5 {name=down4 dir=inout}
T {down4} -30 455 0 0 0.1 0.1 {}
B 5 -42.5 477.5 -37.5 482.5 {name=vdd dir=inout}
T {vdd} -30 475 0 0 0.1 0.1 {}
B 5 -42.5 497.5 -37.5 502.5 {name=vss dir=inout}
T {vss} -30 495 0 0 0.1 0.1 {}
P 4 5 -40 -20 60 -20 60 520 -40 520 -40 -20 {}
T {tx_gates_l} -30 -40 0 0 0.2 0.2 {}
