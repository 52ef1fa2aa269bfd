"""Part (a): eq. (B.1)/(B.3) of the reference thesis recomputed with Appendix B.1.2's numbers."""
import math

import pytest

from dovetail.analysis import thesis


def test_document_found_by_title():
    assert thesis.seed_file().name.startswith("broadband-circuits")
    with pytest.raises(FileNotFoundError, match="not in"):
        thesis.seed_file("No Such Title")


# (number as written, line of the document's text where it stands) -- found with grep -n
CITED = {"R1": ("R_1 = 1074", 1438), "R2": ("R_2 = 2148", 1438), "ratio": ("13:1", 1438),
         "vref": ("V_{ref} = 1.085", 1438), "eq_B1": ("2V_T \\frac{R_2}{R_1} \\ln", 1420)}


@pytest.mark.parametrize("key", sorted(CITED))
def test_cited_lines_hold_the_numbers(key):
    text, line = CITED[key]
    lines = thesis.seed_file().read_text(encoding="utf-8").splitlines()
    assert text in lines[line - 1], f"line {line} does not contain {text!r}"
    assert thesis.SOURCE_LINES[key] == line


def test_numbers_read_from_seed():
    n = thesis.read_numbers()
    assert n == {"R1": 1074.0, "R2": 2148.0, "ratio": 13.0, "vref": 1.085, "line": 1438}


def test_vptat_and_vbe_against_hand_values():
    c = thesis.compute(25.0)
    # by hand: VT(298.15 K) = 25.693 mV; 2 * 25.693 mV * 2 * ln 13 (2.5649) = 263.6 mV
    assert c["VT"] == pytest.approx(0.025693, rel=1e-4)
    assert c["vptat"] == pytest.approx(0.2636, abs=0.2e-3)
    # V_BE = 1.085 - 0.2636 = 0.8214 V
    assert c["vbe"] == pytest.approx(0.8214, abs=0.2e-3)
    assert c["vptat"] == pytest.approx(4 * c["VT"] * math.log(13), rel=1e-12)


def test_report_has_numbers():
    r = thesis.report_sections()
    assert "263.6 mV" in r and "821.4 mV" in r
