from .kits import Kit
from .mismatch import Mismatch, fit_mismatch
from .sizing import size_chopamp
from .spec import Spec
from .tables import Tables, build_tables

__all__ = ["size_chopamp", "Spec", "Kit", "build_tables", "Tables", "fit_mismatch", "Mismatch"]
