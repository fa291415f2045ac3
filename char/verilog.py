import re


FIRST_LINE = "// written by char/characterise.py: the functional model of {cell}, with delays from {library}"

# the specify delays are those of the middle of the tables, a typical slew and load of a line stage
SLEW_AT, LOAD_AT = 2, 2


def body(text):
    """The model without the line that names its writer and without a specify block."""
    lines = text.splitlines()
    if lines and lines[0].startswith("// written by char/characterise.py"):
        lines = lines[1:]
    kept = re.sub(r"\n?[ \t]*specify\b.*?\bendspecify[ \t]*\n", "\n", "\n".join(lines) + "\n", flags=re.S)
    return re.sub(r"\n{3,}", "\n\n", kept)


def specify(cell, arcs):
    """arcs: [(pin, output, code, {edge: {"delay": table}})], delays in seconds."""
    lines = ["  specify"]
    for pin, output, code, tables in arcs:
        rise, fall = (tables[edge]["delay"][SLEW_AT][LOAD_AT] * 1e9 for edge in ("rise", "fall"))
        levels = cell.select_levels(code)
        guard = f"if ({' && '.join(pin if level else f'!{pin}' for pin, level in levels.items())}) " if levels else ""
        lines.append(f"    {guard}({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("  endspecify")
    return "\n".join(lines)


def model(cell, arcs, existing, library_name):
    text = body(existing)
    if not re.search(rf"\bmodule\s+{re.escape(cell.name)}\b", text) or "endmodule" not in text:
        raise ValueError(f"the Verilog model of {cell.name} has no module {cell.name}")
    head, _, tail = text.rpartition("endmodule")
    head = head.rstrip("\n") + "\n\n" + specify(cell, arcs) + "\n"
    return FIRST_LINE.format(cell=cell.name, library=library_name) + "\n" + head + "endmodule" + tail
