#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rulecheck.py : formula and bound check of the rule file
# ---------------------------------------------------------------------------
import argparse
import ast
import math
import sys
import tomllib

TOLERANCE_UM = 1e-9
NUMBER_FIELDS = ("value", "formula", "basis", "at_least", "at_most")

# sections whose numbers must all be derived or chosen
TEMPLATE_SECTIONS = ("template", "pitch", "routes", "taps", "site")
BARE_INTEGERS = ("template.track_first", "template.track_last", "taps.sites")
FREE_SUBTABLES = ("site.tracks",)


class RuleFileError(Exception):
    pass


# ===========================================================================
# Loading and lookup
# ===========================================================================
def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise RuleFileError(f"{path}: no such rule file") from None
    except OSError as error:
        raise RuleFileError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleFileError(f"{path}: garbled TOML ({error})") from None


def is_number(item):
    return isinstance(item, (int, float)) and not isinstance(item, bool)


def is_number_table(item):
    return isinstance(item, dict) and any(field in item for field in NUMBER_FIELDS)


def entry(data, name):
    """The raw entry of a rule name or a dotted key, rule names first."""
    rules = data.get("rules")
    if isinstance(rules, dict) and name in rules:
        return rules[name]
    node = data
    for part in name.split("."):
        if not isinstance(node, dict) or part not in node:
            raise RuleFileError(f"unknown name {name}")
        node = node[part]
    return node


def lookup(data, name):
    """The number that a rule name or dotted key stands for."""
    item = entry(data, name)
    if is_number_table(item):
        item = item.get("value")
    if not is_number(item):
        raise RuleFileError(f"{name} is not a number")
    return item


# ===========================================================================
# Expressions
# ===========================================================================
# Arguments of floor_to and ceil_to are rounded to whole database units
# first, so that floor_to(0.3, 0.1) gives 0.3 and not 0.2.
def whole_units(x, step, dbu):
    units = round(x / dbu)
    step_units = round(step / dbu)
    if step_units <= 0:
        raise RuleFileError(f"step {step} is not positive")
    return units, step_units


def floor_to(x, step, dbu):
    units, step_units = whole_units(x, step, dbu)
    return units // step_units * step_units * dbu


def ceil_to(x, step, dbu):
    units, step_units = whole_units(x, step, dbu)
    return -(-units // step_units) * step_units * dbu


# A quotient meant to be whole can land a hair off it in binary, so ceil
# and floor allow the tolerance before rounding.
def tolerant_ceil(x):
    return math.ceil(x - TOLERANCE_UM)


def tolerant_floor(x):
    return math.floor(x + TOLERANCE_UM)


FUNCTION_ARITY = {
    "min": (2, None),
    "max": (2, None),
    "ceil": (1, 1),
    "floor": (1, 1),
    "floor_to": (2, 2),
    "ceil_to": (2, 2),
}

BINARY_OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
}

COMPARISONS = {
    ast.Lt: lambda a, b: a < b,
    ast.LtE: lambda a, b: a <= b,
    ast.Gt: lambda a, b: a > b,
    ast.GtE: lambda a, b: a >= b,
    ast.Eq: lambda a, b: a == b,
    ast.NotEq: lambda a, b: a != b,
}


def dotted_name(node):
    parts = []
    while isinstance(node, ast.Attribute):
        parts.append(node.attr)
        node = node.value
    if not isinstance(node, ast.Name):
        return None
    parts.append(node.id)
    return ".".join(reversed(parts))


class Evaluator:
    """Evaluates formula and bound expressions of one rule file.

    With recursive set, a derived name is replaced by its own formula
    rather than its stated value, down to rules and chosen numbers.
    """

    def __init__(self, data, recursive=False):
        self.data = data
        self.recursive = recursive
        self.cache = {}
        self.active = []
        self.dbu = None

    def database_unit(self):
        if self.dbu is None:
            units = self.data.get("units", {})
            if not is_number(units.get("dbu_um")) or units["dbu_um"] <= 0:
                raise RuleFileError("units.dbu_um missing or not a positive number")
            self.dbu = units["dbu_um"]
        return self.dbu

    def evaluate(self, text):
        if not isinstance(text, str):
            raise RuleFileError(f"expression {text!r} is not a string")
        try:
            tree = ast.parse(text.strip(), mode="eval")
        except SyntaxError as error:
            raise RuleFileError(f"expression '{text}' does not parse ({error.msg})") from None
        return self.node(tree.body, text)

    def name(self, name):
        if not self.recursive:
            return lookup(self.data, name)
        if name in self.cache:
            return self.cache[name]
        item = entry(self.data, name)
        is_rule = isinstance(self.data.get("rules"), dict) and name in self.data["rules"]
        if is_rule or not (is_number_table(item) and "formula" in item):
            return lookup(self.data, name)
        if name in self.active:
            raise RuleFileError("formula cycle " + " -> ".join(self.active + [name]))
        self.active.append(name)
        try:
            result = self.evaluate(item["formula"])
        finally:
            self.active.pop()
        self.cache[name] = result
        return result

    def node(self, node, text):
        if isinstance(node, ast.Constant) and is_number(node.value):
            return node.value

        if isinstance(node, (ast.Name, ast.Attribute)):
            name = dotted_name(node)
            if name is None:
                raise RuleFileError(f"expression '{text}' has a name that is not a key")
            return self.name(name)

        if isinstance(node, ast.BinOp) and type(node.op) in BINARY_OPERATORS:
            left = self.node(node.left, text)
            right = self.node(node.right, text)
            if isinstance(node.op, ast.Div) and right == 0:
                raise RuleFileError(f"expression '{text}' divides by zero")
            return BINARY_OPERATORS[type(node.op)](left, right)

        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -self.node(node.operand, text)

        if isinstance(node, ast.Compare):
            left = self.node(node.left, text)
            for operator, comparator in zip(node.ops, node.comparators):
                if type(operator) not in COMPARISONS:
                    break
                right = self.node(comparator, text)
                if not COMPARISONS[type(operator)](left, right):
                    return False
                left = right
            else:
                return True

        if isinstance(node, ast.Call):
            return self.call(node, text)

        if isinstance(node, (ast.BinOp, ast.UnaryOp)):
            what = f"the {type(node.op).__name__} operator"
        elif isinstance(node, ast.Constant):
            what = f"the constant {node.value!r}"
        else:
            what = type(node).__name__
        raise RuleFileError(f"expression '{text}' uses {what}, which is not allowed")

    def call(self, node, text):
        function = node.func.id if isinstance(node.func, ast.Name) else None
        if function not in FUNCTION_ARITY or node.keywords:
            raise RuleFileError(f"expression '{text}' calls something other than "
                                + ", ".join(FUNCTION_ARITY))
        least, most = FUNCTION_ARITY[function]
        count = len(node.args)
        if count < least or (most is not None and count > most):
            raise RuleFileError(f"expression '{text}' calls {function} with {count} arguments")
        arguments = [self.node(argument, text) for argument in node.args]

        if function == "min":
            return min(arguments)
        if function == "max":
            return max(arguments)
        if function == "ceil":
            return tolerant_ceil(arguments[0])
        if function == "floor":
            return tolerant_floor(arguments[0])
        if function == "floor_to":
            return floor_to(*arguments, self.database_unit())
        return ceil_to(*arguments, self.database_unit())


# ===========================================================================
# Walk of the file
# ===========================================================================
def number_tables(data, path=()):
    """Every number table of the file, with its dotted key, in file order."""
    for key, item in data.items():
        if not path and key == "rules":
            continue
        if is_number_table(item):
            yield ".".join(path + (key,)), item
        elif isinstance(item, dict):
            yield from number_tables(item, path + (key,))


def bare_numbers(data):
    """Dotted keys of plain numbers that need a formula or a basis."""
    found = []

    def walk(table, path):
        for key, item in table.items():
            dotted = ".".join(path + (key,))
            if isinstance(item, dict):
                if dotted not in FREE_SUBTABLES and not is_number_table(item):
                    walk(item, path + (key,))
            elif is_number(item):
                if dotted in BARE_INTEGERS and isinstance(item, int):
                    continue
                found.append(dotted)

    for section in TEMPLATE_SECTIONS:
        if section in data:
            walk(data[section], (section,))
    return found


def format_number(number):
    return f"{number:.6g}"


class Result:
    def __init__(self, key, value):
        self.key = key
        self.value = value
        self.parts = []
        self.failures = []

    def line(self):
        status = "FAIL" if self.failures else "ok"
        shown = format_number(self.value) if is_number(self.value) else "-"
        text = f"{status:<5} {self.key:<32} {shown:>10}"
        if self.parts:
            text += "   " + "   ".join(self.parts)
        if self.failures:
            text += "   : " + "; ".join(self.failures)
        return text


def check_table(evaluator, key, table):
    result = Result(key, table.get("value"))

    unknown = [field for field in table if field not in NUMBER_FIELDS]
    if unknown:
        result.failures.append("unknown field " + ", ".join(unknown))
    if "value" not in table:
        result.failures.append("missing value")
    elif not is_number(table["value"]):
        result.failures.append(f"value {table['value']!r} is not a number")
    if "formula" in table and "basis" in table:
        result.failures.append("has both formula and basis")
    if "formula" not in table and "basis" not in table:
        result.failures.append("has neither formula nor basis")
    if "basis" in table and (not isinstance(table["basis"], str) or not table["basis"].strip()):
        result.failures.append("basis is not a written reason")
    value_ok = is_number(result.value)

    # derived value
    if "formula" in table:
        try:
            derived = evaluator.evaluate(table["formula"])
            result.parts.append(f"formula {format_number(derived)}")
            if value_ok and abs(derived - result.value) > TOLERANCE_UM:
                result.failures.append(f"value differs from formula '{table['formula']}' "
                                       f"by {format_number(result.value - derived)}")
        except RuleFileError as error:
            result.failures.append(str(error))

    # bounds
    for field, symbol in (("at_least", ">="), ("at_most", "<=")):
        if field not in table:
            continue
        try:
            bound = evaluator.evaluate(table[field])
            result.parts.append(f"{symbol} {format_number(bound)}")
            if not value_ok:
                continue
            broken = (result.value < bound - TOLERANCE_UM if field == "at_least"
                      else result.value > bound + TOLERANCE_UM)
            if broken:
                result.failures.append(f"{field} '{table[field]}' = {format_number(bound)} broken")
        except RuleFileError as error:
            result.failures.append(f"{field}: {error}")

    return result


def check(data):
    """Results of every derived or bounded number, then any other failure."""
    evaluator = Evaluator(data)
    results = []
    failures = []

    rules = data.get("rules")
    if not isinstance(rules, dict):
        failures.append("[rules] section missing")
        rules = {}
    for name, number in rules.items():
        if not is_number(number):
            failures.append(f"rules.{name}: {number!r} is not a number")

    for section in TEMPLATE_SECTIONS:
        if not isinstance(data.get(section), dict):
            failures.append(f"[{section}] section missing")

    for key, table in number_tables(data):
        result = check_table(evaluator, key, table)
        derived_or_bounded = any(field in table for field in ("formula", "at_least", "at_most"))
        if derived_or_bounded or result.failures:
            results.append(result)

    for key in bare_numbers(data):
        failures.append(f"{key}: bare number without formula or basis")

    return results, failures


def derived_keys(data):
    return [key for key, table in number_tables(data) if "formula" in table]


def recompute(data, key):
    """A derived number evaluated from rules and chosen numbers alone."""
    return Evaluator(data, recursive=True).name(key)


# ===========================================================================
# Command line
# ===========================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Check formulas and bounds of a rule file.")
    parser.add_argument("rulefile")
    arguments = parser.parse_args(argv)

    try:
        data = load(arguments.rulefile)
    except RuleFileError as error:
        print(f"rulecheck: {error}")
        return 1

    results, failures = check(data)
    for result in results:
        print(result.line())
    for failure in failures:
        print(f"FAIL  {failure}")

    failed = sum(1 for result in results if result.failures) + len(failures)
    if failed:
        print(f"rulecheck {arguments.rulefile}: {failed} failed")
        return 1
    print(f"rulecheck {arguments.rulefile}: {len(results)} numbers pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
