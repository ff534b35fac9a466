from angler.primitives.guardring import GuardRing
from angler.primitives.mirror import Mirror

__all__ = ["GuardRing", "Mirror"]
