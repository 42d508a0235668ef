import pytest

from tuplatch import model_agreement


def test_decap_nodes_schematic_and_extracted():
    schematic = ".subckt sense_amp_core INP INN\nXCDP CDP VSS cap_cmim w=8u l=8u\nXCDN CDN VSS cap_cmim w=8u l=8u\n"
    assert model_agreement.decap_nodes(schematic) == ("xsa.xcore.cdp", "xsa.xcore.cdn")
    extracted = ".subckt sense_amp INP INN\nC1 xcore_cdp VSS 50f\nC2 xcore_cdn VSS 50f\n"
    assert model_agreement.decap_nodes(extracted) == ("xsa.xcore_cdp", "xsa.xcore_cdn")
    with pytest.raises(SystemExit):
        model_agreement.decap_nodes(".subckt sense_amp INP INN\nC1 other VSS 50f\n")


def test_case_table_fits_away_from_80_mv_and_compares_at_80():
    codes, cases = model_agreement.case_table(sweep=False)
    assert codes == [0, 31, -31]
    fit = [c for c in cases if c[4] == model_agreement.GROUP_FIT]
    compared = [c for c in cases if c[4] == model_agreement.GROUP_COMPARE]
    assert {c[3] for c in fit} == {20, 40, 160, 320}
    assert all(c[3] == 80 for c in compared)
    # both decisions at every code; from zero at TRIM 0 and from the trip point at +31 and -31
    assert sorted((codes[c[0]], c[1], c[2]) for c in compared) == [
        (-31, 0, 1), (-31, 1, 1), (0, 0, 0), (0, 1, 0), (31, 0, 1), (31, 1, 1)]
    assert not any(c[4] == model_agreement.GROUP_SWEEP for c in cases)
    _, swept = model_agreement.case_table(sweep=True)
    splits = sorted({c[3] for c in swept if c[4] == model_agreement.GROUP_SWEEP})
    assert splits[0] == 10 and splits[-1] == 400


def test_table_block_lists_every_case():
    codes, cases = model_agreement.case_table(sweep=False)
    text = model_agreement.table_block(codes, cases)
    assert f"let case_code = vector({len(cases)})" in text
    assert "let codes[2] = -31" in text
    assert f"let case_margin[{len(cases) - 1}] = 0.08" in text
