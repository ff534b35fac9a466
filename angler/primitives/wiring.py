# Stripes and rails

STRIPE_HALF = 23        # metal 1 over each source, drain or well contact
RAIL_HEIGHT = 80        # metal 2 rails
RAIL_PITCH = 140
RAIL_GAP = 60
VIA = 26                # half of a via1 tile
VIA_EXTRA = 6           # metal 1 past the tile along the stripe
RING_MARGIN = 100


def stripe(script, x, end, rail, spans, net):
    """A metal 1 stripe from end to the middle of a metal 2 rail, with a via onto the rail.

    spans[net] grows to hold x, so that the rail can be drawn across every via later.
    """
    bottom, top = rail
    centre = (bottom + top) // 2
    if end > centre:
        script.paint("metal1", x - STRIPE_HALF, centre - VIA - VIA_EXTRA, x + STRIPE_HALF, end)
    else:
        script.paint("metal1", x - STRIPE_HALF, end, x + STRIPE_HALF, centre + VIA + VIA_EXTRA)
    script.paint("metal1", x - VIA, centre - VIA - VIA_EXTRA, x + VIA, centre + VIA + VIA_EXTRA)
    script.paint("via1", x - VIA, centre - VIA, x + VIA, centre + VIA)
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))
