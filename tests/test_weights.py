import pytest

from benches import common, weights

SCHEMATIC = """.subckt orrbq_ssf VIN X_S O_S VSSA
XM1 X_S VIN O_S VSSA sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 O_S X_S VSSA VSSA sky130_fd_pr__nfet_01v8 L=19 W=1 nf=1 m=1
XC1 X_S O_S sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
XC2 O_S VSSA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=38 m=38
.ends
"""

EXTRACTED = """.subckt orrbq_fvf VT O_S O_F X_F VSSA
X0 VSSA VSSA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 O_F X_F sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 X_F O_F sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X9 X_F O_S O_F O_F sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=15
X32 VT X_F O_F VT sky130_fd_pr__pfet_01v8 w=20 l=0.5
X39 O_F X_F VT VT sky130_fd_pr__pfet_01v8 w=20 l=0.5
Cw2 O_F VT 3.32274e-12
.ends orrbq_fvf
"""


def test_schematic_devices_and_units():
    assert weights.device_names(SCHEMATIC, "m1") == ["@m.xip.xcore.xssf.xm1.msky130_fd_pr__nfet_01v8"]
    assert weights.device_names(SCHEMATIC, "m2") == ["@m.xip.xcore.xssf.xm2.msky130_fd_pr__nfet_01v8"]
    assert weights.mim_area(SCHEMATIC, "orrbq_ssf", ("O_S", "VSSA")) == pytest.approx(38 * 900)


def test_extracted_fingers_either_way_round():
    assert weights.device_names(EXTRACTED, "m4") == ["@m.xip.xcore.xfvf.x32.msky130_fd_pr__pfet_01v8",
                                                     "@m.xip.xcore.xfvf.x39.msky130_fd_pr__pfet_01v8"]
    assert weights.mim_area(EXTRACTED, "orrbq_fvf", ("X_F", "O_F")) == pytest.approx(2 * 900)


def test_missing_parts_are_errors():
    with pytest.raises(common.BenchError, match="no sky130_fd_pr__pfet_01v8"):
        weights.device_names(EXTRACTED.replace("X9 X_F O_S", "X9 X_F VT"), "m3")
    with pytest.raises(common.BenchError, match="no MIM capacitor"):
        weights.mim_area(EXTRACTED, "orrbq_fvf", ("O_F", "VT"))
    with pytest.raises(common.BenchError, match="orrbq_branch is not in the netlist"):
        weights.mim_area(EXTRACTED, "orrbq_branch", ("VT", "VSSA"))
