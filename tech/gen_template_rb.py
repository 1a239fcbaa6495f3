# ----------------------------------------------------------------------
# gen_template_rb.py  Writes tech/template.rb from tech/template.py
# ----------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

TEMPLATE = Path(__file__).resolve().parent / "template.py"


def load(path):
    spec = importlib.util.spec_from_file_location("dais_template", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ruby_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace('\\', '\\\\').replace('"', '\\"') + '"'
    if isinstance(value, tuple):
        return "[" + ", ".join(ruby_value(item) for item in value) + "]"
    if isinstance(value, dict):
        pairs = ", ".join(f"{ruby_value(key)} => {ruby_value(item)}" for key, item in value.items())
        return "{ " + pairs + " }"
    raise TypeError(f"template value {value!r} has no Ruby form")


def render(module):
    names = [name for name in vars(module) if name.isupper()]
    if not names:
        raise ValueError(f"{TEMPLATE} defines no constants")
    width = max(len(name) for name in names)
    rule = "# " + "-" * 70
    lines = [rule,
             "# template.rb  Row cell template, generated from template.py",
             rule,
             "# Written by python3 tech/gen_template_rb.py; edit template.py instead.",
             "",
             "module DaisTemplate"]
    for name in names:
        lines.append(f"  {name.ljust(width)} = {ruby_value(getattr(module, name))}")
    lines += ["end", ""]
    return "\n".join(lines)


def main():
    sys.stdout.write(render(load(TEMPLATE)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
