import sim
from conftest import CASES

SPLIT = """.subckt pair A B VDD VSS
N1 A B VSS VSS nmos_lvt nfin=2 l=20n
N2 A B VSS VSS nmos_lvt nfin=3 l=20n
N3 A B VSS VSS nmos_lvt nfin=2 l=24n
N4 B A VSS VSS nmos_lvt nfin=2 l=20n
N5 A B VDD VDD pmos_lvt nfin=4 l=20n
N6 A B VDD VDD pmos_slvt nfin=4 l=20n
N7 A B VSS VSS nmos_lvt nfin=1 l=20n delvtrand=0.01
.ends
.subckt other A B VSS
N1 A B VSS VSS nmos_lvt nfin=2 l=20n
.ends"""


def devices(text):
    return [line.split() for line in text.split("\n") if line[:1] == "N"]


def test_parallel_devices_sum_their_fins():
    merged = devices(sim.merge_parallel(SPLIT))
    assert [d[0] for d in merged] == ["N1", "N3", "N4", "N5", "N6", "N7", "N1"]
    assert merged[0] == ["N1", "A", "B", "VSS", "VSS", "nmos_lvt", "nfin=5", "l=20n"]
    assert merged[1][6] == "nfin=2" and merged[2][6] == "nfin=2"


def test_other_subckts_devices_stay_apart():
    merged = devices(sim.merge_parallel(SPLIT))
    assert merged[-1] == ["N1", "A", "B", "VSS", "VSS", "nmos_lvt", "nfin=2", "l=20n"]


def test_order_of_the_parallel_pair_does_not_matter():
    swapped = SPLIT.replace("N1 A B VSS VSS nmos_lvt nfin=2 l=20n\nN2 A B VSS VSS nmos_lvt nfin=3 l=20n",
                            "N2 A B VSS VSS nmos_lvt nfin=3 l=20n\nN1 A B VSS VSS nmos_lvt nfin=2 l=20n", 1)
    merged = devices(sim.merge_parallel(swapped))
    assert merged[0] == ["N2", "A", "B", "VSS", "VSS", "nmos_lvt", "nfin=5", "l=20n"]


def test_mismatch_copy_and_continued_lines_are_kept():
    seeded = "\n".join(line + (" delvtrand=0.001" if line[:1] == "N" else "") for line in SPLIT.split("\n"))
    assert sim.merge_parallel(seeded) == seeded
    continued = ".subckt c A B VSS\nN1 A B VSS VSS nmos_lvt nfin=2\n+ l=20n\nN2 A B VSS VSS nmos_lvt nfin=2\n.ends"
    assert len(devices(sim.merge_parallel(continued))) == 2


def test_garbled_fin_count_is_left_alone():
    text = ".subckt g A B VSS\nN1 A B VSS VSS nmos_lvt nfin=two l=20n\nN2 A B VSS VSS nmos_lvt nfin=two l=20n\n.ends"
    assert sim.merge_parallel(text) == text


def test_kit_model_scales_with_fins():
    # three 3-fin devices against one of 9 fins in one switching transient
    folder = sim.run_folder("test-merge")
    log = sim.ngspice(folder, (CASES / "merge_parallel.sp").read_text().replace("{pdk}", str(sim.PDK)), "merge")
    found = sim.measures(log)
    assert found["imax"] > 1e-4
    assert max(abs(found["dmax"]), abs(found["dmin"])) < 1e-5 * found["imax"]
