from angler.primitives.diffpair import DiffPair
from angler.primitives.guardring import GuardRing
from angler.primitives.mimarray import MimArray
from angler.primitives.mirror import Mirror
from angler.primitives.resstring import ResString
from angler.primitives.varactor import Varactor

__all__ = ["DiffPair", "GuardRing", "MimArray", "Mirror", "ResString", "Varactor"]
