# Kit model behaviour that the VCO's corners rely on

import pytest

from kit import ngspice

# body resistance of res_xhigh_po at low passives, from the model card
SHEET = 1700.0
TC1 = -1.47e-3 - 5e-7 * SHEET
TC2 = 2.7e-6
TNOM = 25


def card_ratio(hot, cold):
    """R(hot) / R(cold) of the body by the card's tc1 and tc2."""
    def scale(temp):
        return 1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2
    return scale(hot) / scale(cold)


def test_card_ratio_by_hand():
    """tc1 = -2.32e-3 and tc2 = 2.7e-6 per C take the body down by about 12.5 % from 27 to 85 C."""
    assert card_ratio(85, 27) == pytest.approx(0.8746, abs=5e-4)


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice drops the temperature coefficients "
                   "of the kit's voltage-dependent res_xhigh_po body (tests/MISSES.rst)")
def test_res_xhigh_po_follows_temperature(tmp_path):
    """A 0.35 x 20 um res_xhigh_po at low passives, 27 and 85 C, against the card's coefficients.
    The body is about 97 % of the total, so the whole resistor must fall by more than 10 %."""
    deck = ("* res_xhigh_po over temperature\nvr a 0 1\n"
            "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20\n.control\n"
            + "".join(f"option temp={temp}\nop\nlet r = -1/i(vr)\necho res_result {temp} $&r\n"
                      for temp in (27, 85))
            + ".endc\n.end\n")
    output = ngspice(deck, tmp_path, corner="ll")
    values = {float(row.split()[1]): float(row.split()[2])
              for row in output.splitlines() if row.startswith("res_result")}
    ratio = values[85] / values[27]
    print(f"R(27 C) = {values[27]:.0f} ohm, R(85 C) = {values[85]:.0f} ohm, ratio {ratio:.4f}, "
          f"card {card_ratio(85, 27):.4f}")
    assert ratio < 0.90
