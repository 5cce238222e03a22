#!/usr/bin/env python3
import argparse
import dataclasses
import pathlib
import re
import sys

CONTROL_PORTS = ("sample", "sample_id", "awake", "code_a", "code_b", "int_a", "int_b",
                 "rd_a", "rd_b", "rst_a", "rst_b", "orst", "pd")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Cell:
    name: str
    kind: str = "logic"
    state: str = ""
    pins: dict = dataclasses.field(default_factory=dict)

    def outputs(self):
        return [pin for pin, (direction, _) in self.pins.items() if direction == "output"]

    def inputs(self):
        return [pin for pin, (direction, _) in self.pins.items() if direction == "input"]

    def is_buffer(self):
        if self.kind != "logic" or len(self.inputs()) != 1 or len(self.outputs()) != 1:
            return False
        function = self.pins[self.outputs()[0]][1]
        return re.sub(r"[\s()]", "", function) == self.inputs()[0]


# liberty

LIBERTY_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|("(?:[^"\\]|\\.)*")|([^\s(){}:;,"]+)|([(){}:;,])', re.S)


def liberty_tokens(text, path):
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{path}:{line}: unreadable Liberty text")
        position = match.end()
        token = match.group(1) or match.group(2) or match.group(3)
        if token:
            yield token


def liberty_groups(tokens, path):
    """Nested (name, arguments, attributes, groups) from the token stream."""
    stream = list(tokens)
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise NetlistError(f"{path}: Liberty ends inside a group")
        token = stream[index]
        if expected and token != expected:
            raise NetlistError(f"{path}: '{expected}' expected in Liberty, '{token}' found")
        index += 1
        return token

    def group_body():
        attributes, groups = {}, []
        while True:
            name = take()
            if name == "}":
                return attributes, groups
            following = take()
            if following == ":":
                words = []
                while index < len(stream) and stream[index] not in (";", "}"):
                    words.append(take())
                if index < len(stream) and stream[index] == ";":
                    take()
                attributes[name] = " ".join(word.strip('"') for word in words)
            elif following == "(":
                arguments = []
                while (word := take()) != ")":
                    if word != ",":
                        arguments.append(word.strip('"'))
                after = take()
                if after == "{":
                    groups.append((name, arguments, *group_body()))
                elif after != ";":
                    raise NetlistError(f"{path}: ';' or '{{' expected after {name}(...), '{after}' found")
            else:
                raise NetlistError(f"{path}: ':' or '(' expected after '{name}', '{following}' found")

    name = take()
    take("(")
    arguments = []
    while (word := take()) != ")":
        arguments.append(word.strip('"'))
    take("{")
    library = (name, arguments, *group_body())
    if name != "library":
        raise NetlistError(f"{path}: not a Liberty library")
    return library


def read_liberty(paths):
    cells = {}
    for path in map(pathlib.Path, paths):
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise NetlistError(str(error)) from None
        _, _, _, groups = liberty_groups(liberty_tokens(text, path), path)
        for kind, arguments, attributes, members in groups:
            if kind != "cell" or not arguments:
                continue
            cell = Cell(arguments[0])
            for member, names, values, _ in members:
                if member in ("pin", "bus", "bundle"):
                    for pin in names:
                        cell.pins[pin] = (values.get("direction", "").strip('"'), values.get("function", ""))
                elif member == "ff" and cell.kind == "logic":
                    cell.kind, cell.state = "flop", names[0] if names else ""
                elif member in ("latch", "statetable") and cell.kind == "logic":
                    cell.kind = member
            cells[cell.name] = cell
    if not cells:
        raise NetlistError(f"no cells in {' '.join(map(str, paths))}")
    return cells


# verilog

VERILOG_TOKEN = re.compile(
    r"\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\)"
    r"|(\\\S+)"
    r"|(\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)"
    r"|([A-Za-z_][A-Za-z0-9_$]*|\$[A-Za-z0-9_$]+|\d+)"
    r"|([()\[\]{},;:.=#])", re.S)


def verilog_tokens(text, path):
    tokens, position = [], 0
    while position < len(text):
        match = VERILOG_TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{path}:{line}: unreadable Verilog near {text[position:position + 20]!r}")
        position = match.end()
        if match.lastindex:
            line = text.count("\n", 0, match.start()) + 1
            tokens.append((match.group(match.lastindex), line))
    return tokens


def constant_bits(word, path, line):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", word)
    size = int(match[1]) if match[1] else 32
    digits = match[3].replace("_", "").lower()
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match[2].lower()]
    if base == 10:
        if not digits.isdigit():
            raise NetlistError(f"{path}:{line}: unsupported constant {word}")
        bits = bin(int(digits))[2:]
    else:
        width = {2: 1, 8: 3, 16: 4}[base]
        bits = "".join(bin(int(digit, 16))[2:].zfill(width) if digit not in "xz?" else digit.replace("?", "z") * width
                       for digit in digits)
    bits = bits[-size:].rjust(size, "0")
    return [("const", bit) for bit in bits]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def bits(self, name):
        span = self.ranges.get(name)
        if span is None:
            return [(name, None)]
        high, low = span
        step = -1 if high >= low else 1
        return [(name, index) for index in range(high, low + step, step)]


class VerilogParser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = verilog_tokens(text, path)
        self.index = 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"{self.path}: netlist ends early" + (f", '{expected}' expected" if expected else ""))
        token, line = self.tokens[self.index]
        if expected is not None and token != expected:
            raise NetlistError(f"{self.path}:{line}: '{expected}' expected, '{token}' found")
        self.index += 1
        return token

    def fail(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][1] if self.tokens else 0
        raise NetlistError(f"{self.path}:{line}: {message}")

    def name(self):
        token = self.take()
        if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", token):
            self.fail(f"a name expected, '{token}' found")
        return token

    def number(self):
        token = self.take()
        if not token.isdigit():
            self.fail(f"a number expected, '{token}' found")
        return int(token)

    def modules(self):
        found = {}
        while self.peek() is not None:
            self.take("module")
            module = self.module()
            found[module.name] = module
        if not found:
            raise NetlistError(f"{self.path}: no module")
        return found

    def module(self):
        module = Module(self.name())
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                module.ports.append(self.name())
                if self.peek() == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            word = self.peek()
            if word == "endmodule":
                self.take()
                break
            if word in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif word == "assign":
                self.assignment(module)
            elif word is None:
                self.fail(f"module {module.name} has no endmodule")
            elif re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word):
                self.instance(module)
            else:
                self.fail(f"unexpected '{word}' in module {module.name}")
        for port in module.ports:
            if port not in module.directions:
                raise NetlistError(f"{self.path}: port {port} of {module.name} has no direction")
        return module

    def declaration(self, module):
        kind = self.take()
        if kind != "wire" and self.peek() == "wire":
            self.take()
        span = None
        if self.peek() == "[":
            self.take("[")
            high = self.number()
            self.take(":")
            low = self.number()
            self.take("]")
            span = (high, low)
        while True:
            name = self.name()
            if kind != "wire":
                module.directions[name] = kind
            if span is not None:
                module.ranges[name] = span
            if self.peek() == "=":
                self.fail(f"an assignment in the declaration of {name} is not read")
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            break

    def expression(self, module):
        """A list of bits, most significant first."""
        word = self.peek()
        if word == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression(module)
                if self.peek() == ",":
                    self.take(",")
                    continue
                self.take("}")
                return bits
        line = self.tokens[self.index][1] if self.index < len(self.tokens) else 0
        if word is not None and "'" in word:
            return constant_bits(self.take(), self.path, line)
        name = self.name()
        if self.peek() != "[":
            return module.bits(name)
        self.take("[")
        high = self.number()
        low = high
        if self.peek() == ":":
            self.take(":")
            low = self.number()
        self.take("]")
        span = module.ranges.get(name)
        if span is None:
            self.fail(f"{name} is not a vector")
        step = -1 if high >= low else 1
        indices = list(range(high, low + step, step))
        if any(not min(span) <= index <= max(span) for index in indices):
            self.fail(f"{name}[{high}:{low}] lies outside its declared range")
        return [(name, index) for index in indices]

    def assignment(self, module):
        self.take("assign")
        while True:
            target = self.expression(module)
            self.take("=")
            source = self.expression(module)
            if len(target) != len(source):
                self.fail(f"assignment of {len(source)} bits to {len(target)}")
            module.assigns += zip(target, source)
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            break

    def instance(self, module):
        cell = self.name()
        if self.peek() == "#":
            self.fail(f"parameters of {cell} are not read")
        name = self.name()
        self.take("(")
        connections = {}
        while self.peek() != ")":
            if self.peek() != ".":
                self.fail(f"{name} connects by position; only named connections are read")
            self.take(".")
            pin = self.name()
            self.take("(")
            connections[pin] = self.expression(module) if self.peek() != ")" else []
            self.take(")")
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name.lstrip("\\"), connections))


def read_netlist(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(str(error)) from None
    return VerilogParser(text, path).modules()


# drivers of each control bit

def label(bit):
    name, index = bit
    name = name.lstrip("\\")
    return name if index is None else f"{name}[{index}]"


def check(netlist, cells, top, ports=CONTROL_PORTS, buffers=False):
    """[(port bit, met, how, buffers passed)] for every bit of the named output ports. With buffers, a chain of
    single-input buffers (port buffers and hold delay cells) may stand between the flip-flop and the port."""
    modules = read_netlist(netlist) if not isinstance(netlist, dict) else netlist
    if top not in modules:
        raise NetlistError(f"{netlist}: no module {top}")
    module = modules[top]

    group = {}

    def find(bit):
        group.setdefault(bit, bit)
        while group[bit] != bit:
            group[bit] = group[group[bit]]
            bit = group[bit]
        return bit

    for target, source in module.assigns:
        group[find(target)] = find(source)

    drivers = {}
    loads = {}
    for cell_name, instance, connections in module.instances:
        cell = cells.get(cell_name)
        if cell is None:
            raise NetlistError(f"{netlist}: {instance} is a {cell_name}, which no Liberty file holds")
        for pin, bits in connections.items():
            if pin not in cell.pins:
                raise NetlistError(f"{netlist}: {instance} connects {pin}, which {cell_name} lacks")
            direction = cell.pins[pin][0]
            for bit in bits:
                if direction == "output":
                    drivers.setdefault(find(bit), []).append((instance, cell, pin))
                elif direction == "input":
                    loads.setdefault((instance, pin), find(bit))
    for name, direction in module.directions.items():
        if direction == "input":
            for bit in module.bits(name):
                drivers.setdefault(find(bit), []).append((label(bit), None, "port"))
    for bit in list(group):
        if bit[0] == "const":
            drivers.setdefault(find(bit), []).append((f"1'b{bit[1]}", None, "constant"))

    def source(bit):
        found = drivers.get(find(bit), [])
        if not found:
            return None, "undriven"
        if len(found) > 1:
            return None, "driven by " + " and ".join(f"{instance}/{pin}" for instance, _, pin in found)
        return found[0], ""

    def flop_output(driver):
        instance, cell, pin = driver
        return cell is not None and cell.kind == "flop" and cell.pins[pin][1].strip() == cell.state

    def describe(driver):
        instance, cell, pin = driver
        return f"{cell.name} {instance}/{pin}" if cell is not None else f"{pin} {instance}"

    results = []
    for port in ports:
        if module.directions.get(port) != "output":
            raise NetlistError(f"{netlist}: {top} has no output port {port}")
        for bit in module.bits(port):
            driver, problem = source(bit)
            chain = []
            while buffers and driver is not None and driver[1] is not None and driver[1].is_buffer():
                instance, cell, _ = driver
                if instance in chain:
                    driver, problem = None, "a loop of buffers"
                    break
                chain.append(instance)
                net = loads.get((instance, cell.inputs()[0]))
                driver, problem = source(net) if net is not None else (None, "unconnected buffer input")
            chain.reverse()
            through = f" through {', '.join(chain)}" if chain else ""
            if driver is None:
                results.append((label(bit), False, problem + through, chain))
            else:
                results.append((label(bit), flop_output(driver), describe(driver) + through, chain))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tell which control outputs come straight from a flip-flop's Q.")
    parser.add_argument("netlist")
    parser.add_argument("--liberty", action="append", required=True)
    parser.add_argument("--top", default="eisfir_seq")
    parser.add_argument("--ports", nargs="+", default=list(CONTROL_PORTS))
    parser.add_argument("--buffers", action="store_true",
                        help="accept buffers and delay cells between the flip-flop and the port")
    options = parser.parse_args(argv)
    try:
        results = check(options.netlist, read_liberty(options.liberty), options.top, options.ports, options.buffers)
    except NetlistError as error:
        print(f"netlist check failed: {error}", file=sys.stderr)
        return 2
    missed = [(bit, how) for bit, met, how, _ in results if not met]
    for bit, how in missed:
        print(f"not from a flip-flop: {bit} ({how})")
    print(f"{len(results) - len(missed)} of {len(results)} control bits straight from a flip-flop's Q")
    print(f"unregistered_outputs = {len(missed)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
