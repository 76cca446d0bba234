# -----------------------------------------------------------------------------
# vodrift/kits/__init__.py : kit adapter lookup
# -----------------------------------------------------------------------------

from vodrift.kits.common import KitError


def adapter(kit):
    if kit == "sky130A":
        from vodrift.kits import sky130
        return sky130
    raise KitError(f"no adapter for kit '{kit}' yet")
