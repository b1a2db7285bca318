import pytest

from towlna.design import embedding


@pytest.fixture
def stage(cases, monkeypatch):
    texts = {"case_stage": (cases / "stage_parts.spice").read_text()}
    texts["single_cn"] = texts["case_stage"].replace("XCNP2", "*").replace("XCNN2", "*") \
        .replace("XCNP1", "XCNP").replace("XCNN1", "XCNN")
    texts["uneven_cn"] = texts["case_stage"].replace("XCNN2", "*")
    stacked = texts["case_stage"]
    for half, base, collector in (("P", "bp", "cn"), ("N", "bn", "cp")):
        for number in (1, 2):
            stacked = stacked.replace(f"XCN{half}{number} {base} {collector} cap_cmim w=1.19u l=1.19u",
                                      f"XCN{half}{number}A {base} m{half}{number} cap_cmim w=1.6u l=1.6u\n"
                                      f"XCN{half}{number}B {collector} m{half}{number} cap_cmim w=1.6u l=1.6u")
    texts["stacked_cn"] = stacked
    texts["lone_half"] = stacked.replace("XCNN2B", "*")
    texts["mixed_cn"] = texts["case_stage"].replace("XCNN2 bn cp cap_cmim w=1.19u l=1.19u",
                                                    "XCNN2 bn cp cap_cmim w=1.45u l=1.45u")
    monkeypatch.setattr(embedding, "stage_text", texts.__getitem__)
    embedding.capacitor_parts.cache_clear()
    embedding.neutralization_stack.cache_clear()
    yield
    embedding.capacitor_parts.cache_clear()
    embedding.neutralization_stack.cache_clear()


def test_parts_of_a_split_stage(stage):
    assert embedding.capacitor_parts("case_stage") == (1.19, 2, 6.2, 3)
    assert embedding.capacitor_sides("case_stage") == (1.19, 6.2)
    assert embedding.neutralization_parts("case_stage") == 2
    assert embedding.emitter_parts("case_stage") == 3


def test_single_cn_names(stage):
    assert embedding.capacitor_parts("single_cn") == (1.19, 1, 6.2, 3)


def test_stacked_parts_count_once_at_half_the_capacitance(stage):
    assert embedding.capacitor_parts("stacked_cn") == (1.6, 2, 6.2, 3)
    assert embedding.neutralization_stack("stacked_cn") == 2
    assert embedding.neutralization_stack("case_stage") == 1
    single = embedding.part_capacitance("case_stage", 1.6)
    assert embedding.part_capacitance("stacked_cn", 1.6) == pytest.approx(single / 2)


def test_core_drops_every_stacked_cap(stage):
    text = embedding.stage_text("stacked_cn").replace("stacked_cn", "x")
    core = embedding.core_lines("stacked_cn", text)
    assert "cap_cmim" not in core
    with pytest.raises(ValueError, match="found 9 capacitors"):
        embedding.core_lines("stacked_cn", text.replace("XCNP2B cn mP2", "XCNP2B cp mP2"))


@pytest.mark.parametrize("name", ["uneven_cn", "mixed_cn", "lone_half"])
def test_unequal_parts_refused(stage, name):
    with pytest.raises(ValueError):
        embedding.capacitor_parts(name)


def test_core_drops_every_part(stage):
    text = embedding.stage_text("case_stage").replace("case_stage", "x")
    core = embedding.core_lines("case_stage", text)
    assert "cap_cmim" not in core
    assert core.splitlines()[1].split()[6:8] == ["ep", "en"]
    with pytest.raises(ValueError, match="found 6 capacitors"):
        embedding.core_lines("case_stage", text.replace("XCNP2 bp cn", "XCNP2 bp cp"))
