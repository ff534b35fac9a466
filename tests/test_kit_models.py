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


def resistance_over_temperature(folder, kind):
    """R of a 0.35 x 20 um res_xhigh_po at low passives, at 27 and 85 C."""
    deck = ("* res_xhigh_po over temperature\nvr a 0 1\n"
            "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20\n.control\n"
            + "".join(f"option temp={temp}\nop\nlet r = -1/i(vr)\necho res_result {temp} $&r\n"
                      for temp in (27, 85))
            + ".endc\n.end\n")
    output = ngspice(deck, folder, corner="ll", kind=kind)
    values = {float(row.split()[1]): float(row.split()[2])
              for row in output.splitlines() if row.startswith("res_result")}
    print(f"{kind}: R(27 C) = {values[27]:.0f} ohm, R(85 C) = {values[85]:.0f} ohm, "
          f"ratio {values[85] / values[27]:.4f}, card {card_ratio(85, 27):.4f}")
    return values[27], values[85]


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice drops the temperature coefficients "
                   "that the combined library's res_xhigh_po body has on a .model card (tests/MISSES.rst)")
def test_res_xhigh_po_follows_temperature(tmp_path):
    """The library that sign-off loads, against the card's coefficients. The body is about
    97 % of the total, so the whole resistor must fall by more than 10 %."""
    cold, hot = resistance_over_temperature(tmp_path, "combined")
    assert hot / cold < 0.90


def test_kit_ngspice_library_follows_temperature(tmp_path):
    """The kit's ngspice library gives the body tc1 = -1.47e-3 and tc2 = 2.7e-6 about 27 C
    on the instance, which ngspice applies. With the two 588 ohm ends held flat, that is
    a fall to 0.9247 from 27 to 85 C."""
    cold, hot = resistance_over_temperature(tmp_path, "ngspice")
    ends = 2 * (-46.62 / 0.35 ** 2 + 331.73 / 0.35 + 20.576)
    scale = 1 - 1.47e-3 * 58 + 2.7e-6 * 58 ** 2
    expected = ((cold - ends) * scale + ends) / cold
    print(f"hand figure {expected:.4f}")
    assert hot / cold == pytest.approx(expected, abs=0.003)
