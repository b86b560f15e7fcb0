"""Hdl21 SPICE emitter."""

from __future__ import annotations

import io
import json
import sys
from importlib.metadata import version

import hdl21 as h
import sky130_hdl21

from natep.circuit import Device, Subckt, from_dict

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
          "mim": "sky130_fd_pr__cap_mim_m3_1", "pnp": "sky130_fd_pr__pnp_05v5_W3p40L3p40"}
RES_MODEL = "sky130_fd_pr__res_xhigh_po_{width}"

# sky130-hdl21's port of each natep terminal
PORTS = {"res": {"r0": "p", "r1": "n", "b": "b"}, "mim": {"c0": "p", "c1": "n"}}

# Parameters that each kind's call is given, beside the MOS's own
GIVEN = {"res": ("l", "m", "mult"), "mim": ("w", "l"), "pnp": ("m", "mult")}


class EmitError(ValueError):
    """A circuit that Hdl21 cannot netlist, in a one-line message."""


def versions() -> str:
    return f"hdl21 {version('hdl21')} / sky130-hdl21 {version('sky130-hdl21')}"


def kit_modules() -> dict[str, h.ExternalModule]:
    """Return sky130-hdl21's module of each model name that natep draws."""
    by_name = {module.name: module for module in sky130_hdl21.xtors.values()}
    for table in (sky130_hdl21.ress, sky130_hdl21.caps, sky130_hdl21.bjts):
        by_name.update({module.name: module for module in table.values()})
    missing = [model for model in MODELS.values() if model not in by_name]
    if missing:
        raise EmitError(f"sky130-hdl21 has no module {', '.join(missing)}")
    return by_name


def model_name(device: Device) -> str:
    if device.kind == "res":
        return RES_MODEL.format(width=f"{device.params['w']:.2f}".replace(".", "p"))
    return MODELS[device.kind]


def mos_params(device: Device) -> sky130_hdl21.Sky130MosParams:
    fields = set(sky130_hdl21.Sky130MosParams.__params__)
    values = {}
    for key, value in device.params.items():
        # Hdl21 spells the source area As, because as is a Python keyword
        field = "As" if key == "as" else key
        if field not in fields:
            raise EmitError(f"{device.name}: Sky130MosParams has no parameter {key}")
        values[field] = value
    values["mult"] = device.params["m"]
    return sky130_hdl21.Sky130MosParams(**values)


def device_params(device: Device):
    """Return the kit call's parameters of one device."""
    if device.kind in ("nfet", "pfet"):
        return mos_params(device)
    p = device.params
    if device.kind == "res":
        return sky130_hdl21.Sky130PrecResParams(l=p["l"], m=p["m"], mult=p["m"])
    if device.kind == "mim":
        return sky130_hdl21.Sky130MimParams(w=p["w"], l=p["l"])
    return sky130_hdl21.Sky130BipolarParams(m=p["m"])


def build(top: Subckt) -> h.Module:
    """Build one Hdl21 module for each Subckt, children first, and return the top one."""
    kit = kit_modules()
    modules: dict[str, h.Module] = {}
    for subckt in top.children() + [top]:
        module = h.Module(name=subckt.name)

        # Add ports, then inner nets
        nets = {}
        for port in subckt.ports:
            nets[port] = module.add(h.Port(name=port))
        for net in sorted(subckt.nets() - set(subckt.ports)):
            nets[net] = module.add(h.Signal(name=net))

        # Add kit devices
        for device in subckt.devices:
            name = model_name(device)
            if name not in kit:
                raise EmitError(f"{device.name}: sky130-hdl21 has no module {name}")
            call = kit[name](device_params(device))
            ports = PORTS.get(device.kind, {})
            conns = {ports.get(terminal, terminal): nets[net] for terminal, net in device.terminals.items()}
            module.add(call(**conns), name=device.name)

        # Add subcircuit instances
        for instance in subckt.instances:
            conns = {port: nets[net] for port, net in instance.conns.items()}
            module.add(modules[instance.subckt.name]()(**conns), name=instance.name)

        modules[subckt.name] = module
    return modules[top.name]


def keep_own_params(package, top: Subckt) -> None:
    """Drop from each kit device call the parameters that natep did not give.

    Sky130MosParams carries its own defaults of nf, ad, as, pd, ps, nrd, nrs, sa,
    sb and sd, where the areas and perimeters are estimates from w and nf. The plain
    netlister leaves the kit's own defaults in force (ad = as = 0, nrd = 0.14/w),
    so the defaults are removed to keep both netlists simulating the same circuit.
    """
    given = {}
    for subckt in top.children() + [top]:
        for device in subckt.devices:
            if device.kind in GIVEN:
                keys = set(GIVEN[device.kind])
            else:
                keys = {key.lower() for key in device.params} | {"mult"}
            given[(subckt.name, device.name)] = keys

    # Hdl21 qualifies each module's name by the Python module that built it
    kit_names = {module.name.name for module in package.ext_modules}
    for module in package.modules:
        subckt_name = module.name.rsplit(".", 1)[-1]
        for instance in module.instances:
            if instance.module.WhichOneof("to") != "external" or instance.module.external.name not in kit_names:
                continue
            keep = given[(subckt_name, instance.name)]
            kept = [param for param in instance.parameters if param.name.lower() in keep]

            # Copy m as mult where the call should carry mult and its parameters have none
            # (Sky130BipolarParams has m alone, and the kit scales the pnp's mm_is and mm_bf by
            # 1/sqrt(mult))
            names = {param.name.lower() for param in kept}
            if "mult" in keep and "mult" not in names and "m" in names:
                multiplier = next(param for param in kept if param.name.lower() == "m")
                mult = type(multiplier)()
                mult.CopyFrom(multiplier)
                mult.name = "mult"
                kept.append(mult)
            del instance.parameters[:]
            instance.parameters.extend(kept)


def emit(top: Subckt) -> str:
    package = h.to_proto(build(top))
    keep_own_params(package, top)
    text = io.StringIO()
    h.netlist(package, dest=text, fmt="spice")

    # Put natep's title first, as the plain netlister does, to name the generator
    return f"* {top.name}: written by natep.netlist.hdl21 through {versions()}\n" + text.getvalue()


def main(argv: list[str]) -> int:
    try:
        # Print the versions alone, as a probe of the venv
        if argv == ["--versions"]:
            print(versions())
            return 0
        if argv:
            raise EmitError(f"unknown arguments {' '.join(argv)}; the circuit comes on standard input")

        top = from_dict(json.load(sys.stdin))
        sys.stdout.write(emit(top))
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        sys.stderr.write(f"hdl21_emit: {message}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
