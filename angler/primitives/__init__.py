from angler.primitives.diffpair import DiffPair
from angler.primitives.guardring import GuardRing
from angler.primitives.mirror import Mirror

__all__ = ["DiffPair", "GuardRing", "Mirror"]
