"""Process, voltage and temperature corners (issue 2, section 4). One place for each corner."""
from __future__ import annotations

from dataclasses import dataclass, replace

from .errors import LolatchError


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str        # section of cornerMOSlv.lib
    temp_c: float
    vdd_v: float
    vddl_v: float = 0.7   # low-domain supply (shifter rows); set per row with at_vddl()

    def at_vddl(self, vddl_v: float) -> "Corner":
        return replace(self, vddl_v=vddl_v)

    def at_temp(self, temp_c: float) -> "Corner":
        return replace(self, temp_c=temp_c)

    def label(self) -> str:
        return f"{self.name} ({self.mos}, {self.temp_c:g} °C, VDD {self.vdd_v:g} V)"


CORNERS: dict[str, Corner] = {
    "typical": Corner("typical", "mos_tt", 27.0, 1.20),
    "slow": Corner("slow", "mos_ss", 125.0, 1.08),
    "fast": Corner("fast", "mos_ff", -40.0, 1.32),
    # cross corners at nominal supply and temperature: mos_sf = slow n / fast p, mos_fs = fast n / slow p
    "sf": Corner("sf", "mos_sf", 27.0, 1.20),
    "fs": Corner("fs", "mos_fs", 27.0, 1.20),
}
EXTREMES = ("typical", "slow", "fast")
ALL = tuple(CORNERS)


def corner(name: str) -> Corner:
    """The named corner, or an error listing the valid names."""
    try:
        return CORNERS[name]
    except KeyError:
        raise LolatchError(f"unknown corner {name!r}: use one of {', '.join(CORNERS)}") from None


def parse_corners(text: str) -> list[Corner]:
    """'typical,slow' or 'extremes' or 'all' -> corners, every name checked."""
    text = text.strip()
    if text == "all":
        return [CORNERS[n] for n in ALL]
    if text == "extremes":
        return [CORNERS[n] for n in EXTREMES]
    names = [n.strip() for n in text.replace(" ", ",").split(",") if n.strip()]
    if not names:
        raise LolatchError("no corner given: use e.g. CORNERS=typical,slow,fast, 'extremes' or 'all'")
    return [corner(n) for n in names]


# Magic's RC extraction styles for this kit (`extract style ...`, variants of its `ngspice` style in
# libs.tech/magic/ihp-sg13g2-extract.tech): nominal wiring, and high/low R x high/low C. Which device
# corner is judged on which one is the spec's (spec/lolatch_spec.yaml `rc_corners`, spec.rc_pairs).
NOMINAL_RC = "ngspice()"
RC_STYLES = (NOMINAL_RC, "ngspice(hrhc)", "ngspice(lrhc)", "ngspice(hrlc)", "ngspice(lrlc)")


def rc_tag(style: str) -> str:
    """A style's folder name: 'nominal' for ngspice(), else its variant ('hrhc', 'lrlc', ...)."""
    if style not in RC_STYLES:
        raise LolatchError(f"unknown RC style {style!r}: use one of {', '.join(RC_STYLES)}")
    return "nominal" if style == NOMINAL_RC else style[len("ngspice("):-1]
