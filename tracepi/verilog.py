"""The kit's Verilog model of a cell, evaluated over every input vector, to check the function found
from the transistor netlist (architecture, section 4).

The kit's models are gate-primitive netlists (not, buf, and, or, nand, nor, xor, xnor) followed by a
specify block of zero delays. Anything else in a module is refused, never guessed at. The kit ships
models of the R flavour only; the L and SL cells of the same base name have the same logic, so their
check reads the R model.
"""
from __future__ import annotations

import re
from functools import reduce
from pathlib import Path

from . import kit


class VerilogError(Exception):
    pass


PRIMS = {
    "not": lambda xs: 1 - xs[0], "buf": lambda xs: xs[0],
    "and": lambda xs: int(all(xs)), "or": lambda xs: int(any(xs)),
    "nand": lambda xs: 1 - int(all(xs)), "nor": lambda xs: 1 - int(any(xs)),
    "xor": lambda xs: reduce(lambda a, b: a ^ b, xs), "xnor": lambda xs: 1 - reduce(lambda a, b: a ^ b, xs),
}


def module_text(cell: str, folder: Path | None = None) -> tuple[str, Path]:
    base, flavour = cell.rsplit("_", 1)
    kit.check_flavour(flavour)
    name = f"{base}_R"
    folder = folder or kit.verilog_dir()
    pat = re.compile(rf"^module {re.escape(name)} \(.*?^endmodule", re.MULTILINE | re.DOTALL)
    for f in sorted(Path(folder).glob("*.v")):
        m = pat.search(f.read_text(errors="replace"))
        if m:
            return m.group(0), f
    raise VerilogError(f"{folder}: no Verilog model `module {name}` for {cell}")


def evaluate(text: str, where: str = "module") -> tuple[list[str], list[str], dict]:
    """(inputs, outputs, {input vector: {output: 0/1}}) of a primitive-gate module."""
    body = re.sub(r"specify.*?endspecify", "", text, flags=re.DOTALL)
    body = re.sub(r"//[^\n]*", "", body)
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    inputs, outputs, gates = [], [], []
    for s in stmts[1:]:
        if s == "endmodule":
            continue
        m = re.fullmatch(r"(input|output|wire)\s+(.+)", s, re.DOTALL)
        if m:
            names = [n.strip() for n in m.group(2).split(",")]
            {"input": inputs, "output": outputs, "wire": []}[m.group(1)].extend(names)
            continue
        m = re.fullmatch(r"(\w+)\s*(\w+\s*)?\((.+)\)", s, re.DOTALL)
        if not m or m.group(1) not in PRIMS:
            raise VerilogError(f"{where}: not a gate primitive: {s!r}")
        gates.append((m.group(1), [n.strip() for n in m.group(3).split(",")]))
    if not inputs or not outputs:
        raise VerilogError(f"{where}: no inputs or no outputs")
    table = {}
    for k in range(2 ** len(inputs)):
        vec = tuple((k >> (len(inputs) - 1 - i)) & 1 for i in range(len(inputs)))
        val = dict(zip(inputs, vec))
        pending = list(gates)
        while pending:
            ready = [g for g in pending if all(x in val for x in g[1][1:])]
            if not ready:
                raise VerilogError(f"{where}: gates form a loop or read an undriven net")
            for prim, (out, *ins) in ready:
                val[out] = PRIMS[prim]([val[x] for x in ins])
                pending.remove((prim, [out, *ins]))
        table[vec] = {o: val[o] for o in outputs}
    return inputs, outputs, table


def check(cell: str, inputs: list[str], outputs: list[str], table: dict, folder: Path | None = None) -> str:
    """Compare a truth table (inputs in the given order) with the kit's model; returns the model's path.
    A difference is an error naming the first vector that differs."""
    text, path = module_text(cell, folder)
    vin, vout, vtab = evaluate(text, str(path))
    if sorted(vin) != sorted(inputs) or sorted(vout) != sorted(outputs):
        raise VerilogError(f"{path}: model of {cell} has pins {vin} -> {vout}, the netlist {inputs} -> {outputs}")
    for vec, outs in table.items():
        vv = tuple(dict(zip(inputs, vec))[p] for p in vin)
        for o in outputs:
            if vtab[vv][o] != outs[o]:
                raise VerilogError(f"{path}: {cell} {' '.join(f'{p}={b}' for p, b in zip(inputs, vec))}: "
                                   f"netlist gives {o}={outs[o]}, the Verilog model {vtab[vv][o]}")
    return str(path)
