* Static drive of the steering core from node code, whose voltage is the code (0 to 1023)
* The bench drives node code. A cell that is on has SWP at AVDD and SWN at 0, as the
* drivers leave them, and the other way round when off. Thermometer unit u is on from
* code 16 * (u + 1), and LSB cell b follows bit b of the code.
vavdd avdd 0 {vdd}
iref avdd iref 64u

* MSB units
bgp0 gp0 0 v = v(code) > 15.5 ? {vdd} : 0
bgn0 gn0 0 v = {vdd} - v(gp0)
bgp1 gp1 0 v = v(code) > 31.5 ? {vdd} : 0
bgn1 gn1 0 v = {vdd} - v(gp1)
bgp2 gp2 0 v = v(code) > 47.5 ? {vdd} : 0
bgn2 gn2 0 v = {vdd} - v(gp2)
bgp3 gp3 0 v = v(code) > 63.5 ? {vdd} : 0
bgn3 gn3 0 v = {vdd} - v(gp3)
bgp4 gp4 0 v = v(code) > 79.5 ? {vdd} : 0
bgn4 gn4 0 v = {vdd} - v(gp4)
bgp5 gp5 0 v = v(code) > 95.5 ? {vdd} : 0
bgn5 gn5 0 v = {vdd} - v(gp5)
bgp6 gp6 0 v = v(code) > 111.5 ? {vdd} : 0
bgn6 gn6 0 v = {vdd} - v(gp6)
bgp7 gp7 0 v = v(code) > 127.5 ? {vdd} : 0
bgn7 gn7 0 v = {vdd} - v(gp7)
bgp8 gp8 0 v = v(code) > 143.5 ? {vdd} : 0
bgn8 gn8 0 v = {vdd} - v(gp8)
bgp9 gp9 0 v = v(code) > 159.5 ? {vdd} : 0
bgn9 gn9 0 v = {vdd} - v(gp9)
bgp10 gp10 0 v = v(code) > 175.5 ? {vdd} : 0
bgn10 gn10 0 v = {vdd} - v(gp10)
bgp11 gp11 0 v = v(code) > 191.5 ? {vdd} : 0
bgn11 gn11 0 v = {vdd} - v(gp11)
bgp12 gp12 0 v = v(code) > 207.5 ? {vdd} : 0
bgn12 gn12 0 v = {vdd} - v(gp12)
bgp13 gp13 0 v = v(code) > 223.5 ? {vdd} : 0
bgn13 gn13 0 v = {vdd} - v(gp13)
bgp14 gp14 0 v = v(code) > 239.5 ? {vdd} : 0
bgn14 gn14 0 v = {vdd} - v(gp14)
bgp15 gp15 0 v = v(code) > 255.5 ? {vdd} : 0
bgn15 gn15 0 v = {vdd} - v(gp15)
bgp16 gp16 0 v = v(code) > 271.5 ? {vdd} : 0
bgn16 gn16 0 v = {vdd} - v(gp16)
bgp17 gp17 0 v = v(code) > 287.5 ? {vdd} : 0
bgn17 gn17 0 v = {vdd} - v(gp17)
bgp18 gp18 0 v = v(code) > 303.5 ? {vdd} : 0
bgn18 gn18 0 v = {vdd} - v(gp18)
bgp19 gp19 0 v = v(code) > 319.5 ? {vdd} : 0
bgn19 gn19 0 v = {vdd} - v(gp19)
bgp20 gp20 0 v = v(code) > 335.5 ? {vdd} : 0
bgn20 gn20 0 v = {vdd} - v(gp20)
bgp21 gp21 0 v = v(code) > 351.5 ? {vdd} : 0
bgn21 gn21 0 v = {vdd} - v(gp21)
bgp22 gp22 0 v = v(code) > 367.5 ? {vdd} : 0
bgn22 gn22 0 v = {vdd} - v(gp22)
bgp23 gp23 0 v = v(code) > 383.5 ? {vdd} : 0
bgn23 gn23 0 v = {vdd} - v(gp23)
bgp24 gp24 0 v = v(code) > 399.5 ? {vdd} : 0
bgn24 gn24 0 v = {vdd} - v(gp24)
bgp25 gp25 0 v = v(code) > 415.5 ? {vdd} : 0
bgn25 gn25 0 v = {vdd} - v(gp25)
bgp26 gp26 0 v = v(code) > 431.5 ? {vdd} : 0
bgn26 gn26 0 v = {vdd} - v(gp26)
bgp27 gp27 0 v = v(code) > 447.5 ? {vdd} : 0
bgn27 gn27 0 v = {vdd} - v(gp27)
bgp28 gp28 0 v = v(code) > 463.5 ? {vdd} : 0
bgn28 gn28 0 v = {vdd} - v(gp28)
bgp29 gp29 0 v = v(code) > 479.5 ? {vdd} : 0
bgn29 gn29 0 v = {vdd} - v(gp29)
bgp30 gp30 0 v = v(code) > 495.5 ? {vdd} : 0
bgn30 gn30 0 v = {vdd} - v(gp30)
bgp31 gp31 0 v = v(code) > 511.5 ? {vdd} : 0
bgn31 gn31 0 v = {vdd} - v(gp31)
bgp32 gp32 0 v = v(code) > 527.5 ? {vdd} : 0
bgn32 gn32 0 v = {vdd} - v(gp32)
bgp33 gp33 0 v = v(code) > 543.5 ? {vdd} : 0
bgn33 gn33 0 v = {vdd} - v(gp33)
bgp34 gp34 0 v = v(code) > 559.5 ? {vdd} : 0
bgn34 gn34 0 v = {vdd} - v(gp34)
bgp35 gp35 0 v = v(code) > 575.5 ? {vdd} : 0
bgn35 gn35 0 v = {vdd} - v(gp35)
bgp36 gp36 0 v = v(code) > 591.5 ? {vdd} : 0
bgn36 gn36 0 v = {vdd} - v(gp36)
bgp37 gp37 0 v = v(code) > 607.5 ? {vdd} : 0
bgn37 gn37 0 v = {vdd} - v(gp37)
bgp38 gp38 0 v = v(code) > 623.5 ? {vdd} : 0
bgn38 gn38 0 v = {vdd} - v(gp38)
bgp39 gp39 0 v = v(code) > 639.5 ? {vdd} : 0
bgn39 gn39 0 v = {vdd} - v(gp39)
bgp40 gp40 0 v = v(code) > 655.5 ? {vdd} : 0
bgn40 gn40 0 v = {vdd} - v(gp40)
bgp41 gp41 0 v = v(code) > 671.5 ? {vdd} : 0
bgn41 gn41 0 v = {vdd} - v(gp41)
bgp42 gp42 0 v = v(code) > 687.5 ? {vdd} : 0
bgn42 gn42 0 v = {vdd} - v(gp42)
bgp43 gp43 0 v = v(code) > 703.5 ? {vdd} : 0
bgn43 gn43 0 v = {vdd} - v(gp43)
bgp44 gp44 0 v = v(code) > 719.5 ? {vdd} : 0
bgn44 gn44 0 v = {vdd} - v(gp44)
bgp45 gp45 0 v = v(code) > 735.5 ? {vdd} : 0
bgn45 gn45 0 v = {vdd} - v(gp45)
bgp46 gp46 0 v = v(code) > 751.5 ? {vdd} : 0
bgn46 gn46 0 v = {vdd} - v(gp46)
bgp47 gp47 0 v = v(code) > 767.5 ? {vdd} : 0
bgn47 gn47 0 v = {vdd} - v(gp47)
bgp48 gp48 0 v = v(code) > 783.5 ? {vdd} : 0
bgn48 gn48 0 v = {vdd} - v(gp48)
bgp49 gp49 0 v = v(code) > 799.5 ? {vdd} : 0
bgn49 gn49 0 v = {vdd} - v(gp49)
bgp50 gp50 0 v = v(code) > 815.5 ? {vdd} : 0
bgn50 gn50 0 v = {vdd} - v(gp50)
bgp51 gp51 0 v = v(code) > 831.5 ? {vdd} : 0
bgn51 gn51 0 v = {vdd} - v(gp51)
bgp52 gp52 0 v = v(code) > 847.5 ? {vdd} : 0
bgn52 gn52 0 v = {vdd} - v(gp52)
bgp53 gp53 0 v = v(code) > 863.5 ? {vdd} : 0
bgn53 gn53 0 v = {vdd} - v(gp53)
bgp54 gp54 0 v = v(code) > 879.5 ? {vdd} : 0
bgn54 gn54 0 v = {vdd} - v(gp54)
bgp55 gp55 0 v = v(code) > 895.5 ? {vdd} : 0
bgn55 gn55 0 v = {vdd} - v(gp55)
bgp56 gp56 0 v = v(code) > 911.5 ? {vdd} : 0
bgn56 gn56 0 v = {vdd} - v(gp56)
bgp57 gp57 0 v = v(code) > 927.5 ? {vdd} : 0
bgn57 gn57 0 v = {vdd} - v(gp57)
bgp58 gp58 0 v = v(code) > 943.5 ? {vdd} : 0
bgn58 gn58 0 v = {vdd} - v(gp58)
bgp59 gp59 0 v = v(code) > 959.5 ? {vdd} : 0
bgn59 gn59 0 v = {vdd} - v(gp59)
bgp60 gp60 0 v = v(code) > 975.5 ? {vdd} : 0
bgn60 gn60 0 v = {vdd} - v(gp60)
bgp61 gp61 0 v = v(code) > 991.5 ? {vdd} : 0
bgn61 gn61 0 v = {vdd} - v(gp61)
bgp62 gp62 0 v = v(code) > 1007.5 ? {vdd} : 0
bgn62 gn62 0 v = {vdd} - v(gp62)

* LSB cells, half a code added so that floor() never sits on an edge
bgpl0 gpl0 0 v = (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)) * {vdd}
bgnl0 gnl0 0 v = {vdd} - v(gpl0)
bgpl1 gpl1 0 v = (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)) * {vdd}
bgnl1 gnl1 0 v = {vdd} - v(gpl1)
bgpl2 gpl2 0 v = (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)) * {vdd}
bgnl2 gnl2 0 v = {vdd} - v(gpl2)
bgpl3 gpl3 0 v = (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)) * {vdd}
bgnl3 gnl3 0 v = {vdd} - v(gpl3)

xsteer
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31
+ gp32 gp33 gp34 gp35 gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47
+ gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56 gp57 gp58 gp59 gp60 gp61 gp62
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31
+ gn32 gn33 gn34 gn35 gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47
+ gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59 gn60 gn61 gn62
+ gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 iref outp outn avdd 0 tarseq_steering
