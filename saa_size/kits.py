import enum
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class KitData:
    supply_v: float
    supply_tolerance: float
    signoff_kit: str
    model_library: str
    model_sections: dict
    spice_init: str
    devices: dict
    minimum_length_um: dict
    resistors: tuple
    capacitors: tuple


_SKY130_DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
    "res_high_po": "sky130_fd_pr__res_high_po",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}

_SG13G2_DEVICES = {
    "sg13_lv_nmos": "sg13_lv_nmos",
    "sg13_lv_pmos": "sg13_lv_pmos",
    "rppd": "rppd",
    "cap_cmim": "cap_cmim",
}

_DATA = {
    "sky130A": KitData(
        supply_v=1.8,
        supply_tolerance=0.10,
        signoff_kit="sky130",
        model_library="sky130A/libs.tech/combined/sky130.lib.spice",
        model_sections={"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs", "mismatch": "tt_mm"},
        spice_init="",
        devices=_SKY130_DEVICES,
        minimum_length_um={
            "nfet_01v8": 0.15,
            "pfet_01v8": 0.15,
            "nfet_01v8_lvt": 0.15,
            "pfet_01v8_lvt": 0.35,
        },
        resistors=("res_xhigh_po", "res_high_po"),
        capacitors=("cap_mim_m3_1",),
    ),
    "ihp-sg13g2": KitData(
        supply_v=1.2,
        supply_tolerance=0.10,
        signoff_kit="ihp-sg13g2",
        model_library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        model_sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs",
                        "mismatch": "mos_tt_mismatch"},
        spice_init="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        devices=_SG13G2_DEVICES,
        minimum_length_um={"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13},
        resistors=("rppd",),
        capacitors=("cap_cmim",),
    ),
}


class Kit(enum.Enum):
    SKY130 = "sky130A"
    SG13G2 = "ihp-sg13g2"

    @classmethod
    def from_name(cls, name):
        for kit in cls:
            if name == kit.value:
                return kit
        known = ", ".join(kit.value for kit in cls)
        raise KitError(f"unknown kit '{name}', known kits are {known}")

    @property
    def data(self):
        return _DATA[self.value]

    @property
    def supply_v(self):
        return self.data.supply_v

    @property
    def supply_range_v(self):
        tolerance = self.data.supply_tolerance
        return (self.supply_v * (1 - tolerance), self.supply_v * (1 + tolerance))

    @property
    def signoff_kit(self):
        return self.data.signoff_kit

    @property
    def device_names(self):
        return tuple(self.data.devices)

    def _entry(self, entries, name, what):
        try:
            return entries[name]
        except KeyError:
            known = ", ".join(entries)
            raise KitError(f"kit {self.value} has no {what} '{name}', known are {known}") from None

    def model_name(self, device):
        return self._entry(self.data.devices, device, "device")

    def minimum_length_um(self, device):
        self.model_name(device)
        try:
            return self.data.minimum_length_um[device]
        except KeyError:
            raise KitError(f"device '{device}' of kit {self.value} is not a MOSFET") from None

    def is_pmos(self, device):
        self.minimum_length_um(device)
        return "pfet" in device or "pmos" in device

    def is_resistor(self, device):
        self.model_name(device)
        return device in self.data.resistors

    def is_capacitor(self, device):
        self.model_name(device)
        return device in self.data.capacitors

    @property
    def mosfet_names(self):
        return tuple(self.data.minimum_length_um)

    def model_section(self, name):
        return self._entry(self.data.model_sections, name, "model section")

    def pdk_root(self, pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the model library cannot be found")
        return Path(root)

    def model_library(self, pdk_root=None):
        return self.pdk_root(pdk_root) / self.data.model_library

    def spice_init(self, pdk_root=None):
        # the ihp-sg13g2 models need the kit's .spiceinit beside the deck, which loads the OSDI modules
        if not self.data.spice_init:
            return None
        return self.pdk_root(pdk_root) / self.data.spice_init
