import re
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>\s+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<symbol>[(){}:;,])
""", re.S | re.X)
NAMES = {"word": "a name or number", "string": "a quoted string"}


class Group:
    """One Liberty group. Each attribute maps to its values: one for a simple attribute, the
    arguments of a complex one, and a repeated attribute adds its values to the same list."""

    def __init__(self, kind, args, path, line):
        self.kind, self.args = kind, args
        self.path, self.line = path, line
        self.attrs, self.groups = {}, []

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.args)}), line {self.line})"

    def value(self, name, default=None):
        """The one value of a simple attribute, or default if the group lacks it."""
        values = self.attrs.get(name)
        return values[-1] if values else default

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, path):
    """(kind, text, line) of each token, with comments, blanks and line continuations dropped."""
    line, position = 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"{path}:{line}: can't read '{text[position:position + 20].splitlines()[0]}'")
        kind, word = match.lastgroup, match.group()
        if kind == "string":
            yield kind, re.sub(r"\\[ \t]*\r?\n", "", word[1:-1]), line
        elif kind in ("word", "symbol"):
            yield kind, word, line
        line += word.count("\n")
        position = match.end()
    yield "end", "", max(1, len(text.splitlines()))


def parse(text, path="<text>"):
    """The library group of a Liberty text."""
    stream = tokens(text, path)
    kind, word, line = next(stream)
    stack, library = [], None

    def take(*wanted):
        nonlocal kind, word, line
        if word not in wanted and kind not in wanted:
            found = "end of file" if kind == "end" else f"'{word}'"
            names = [NAMES.get(w, f"'{w}'") for w in wanted]
            raise ValueError(f"{path}:{line}: expected {' or '.join(names)}, found {found}")
        taken = word
        kind, word, line = next(stream)
        return taken

    def values():
        found = [take("word", "string")]
        while word == ",":
            take(",")
            found.append(take("word", "string"))
        return found

    while kind != "end":
        # GROUP END
        if word == "}":
            if not stack:
                raise ValueError(f"{path}:{line}: '}}' closes no group")
            take("}")
            stack.pop()
            continue
        if library is not None and not stack:
            raise ValueError(f"{path}:{line}: text after the end of library ({library.args[0]})")

        start = line
        name = take("word")

        # SIMPLE ATTRIBUTE
        if word == ":":
            take(":")
            value = take("word", "string")
            take(";")
            if not stack:
                raise ValueError(f"{path}:{start}: attribute {name} outside the library group")
            stack[-1].attrs.setdefault(name, []).append(value)
            continue

        # GROUP OR COMPLEX ATTRIBUTE
        if word != "(":
            raise ValueError(f"{path}:{start}: '{name} {word}' starts neither an attribute nor a group")
        take("(")
        args = [] if word == ")" else values()
        take(")")
        if word == "{":
            take("{")
            group = Group(name, args, path, start)
            if stack:
                stack[-1].groups.append(group)
            elif name != "library":
                raise ValueError(f"{path}:{start}: {name} group outside the library group")
            else:
                library = group
            stack.append(group)
        else:
            take(";")
            if not stack:
                raise ValueError(f"{path}:{start}: attribute {name} outside the library group")
            stack[-1].attrs.setdefault(name, []).extend(args)

    if stack:
        raise ValueError(f"{path}:{line}: end of file inside {stack[-1].kind} ({', '.join(stack[-1].args)}) "
                         f"from line {stack[-1].line}")
    if library is None:
        raise ValueError(f"{path}:{line}: no library group")
    check_tables(library)
    return library


def check_tables(group):
    if "values" in group.attrs:
        table(group)
    for child in group.groups:
        check_tables(child)


def read(path):
    """The library group of a Liberty file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: can't be read ({error})") from None
    return parse(text, path)


def cells(library):
    return {group.args[0]: group for group in library.find("cell")}


def numbers(text, group, name):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise ValueError(f"{group.path}:{group.line}: {name} of {group.kind} holds '{text}', "
                         f"not numbers") from None


def table(group):
    """(index_1, index_2 or None, rows of values) of a table group. A one-dimensional table has
    one row, and a table without indices has one row of one value."""
    where = f"{group.path}:{group.line}: {group.kind}"
    first = [x for text in group.attrs.get("index_1", []) for x in numbers(text, group, "index_1")]
    second = group.attrs.get("index_2")
    if second is not None:
        second = [x for text in second for x in numbers(text, group, "index_2")]
    rows = [numbers(text, group, "values") for text in group.attrs.get("values", [])]
    if not rows:
        raise ValueError(f"{where} has no values")
    if second is not None and not first:
        raise ValueError(f"{where} has index_2 but no index_1")

    if second is not None:
        shape = (len(first), len(second))
    elif first:
        shape = (1, len(first))
    else:
        shape = (1, 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        sizes = " + ".join(str(len(row)) for row in rows)
        raise ValueError(f"{where} has {sizes} values, not {shape[0]} rows of {shape[1]}")
    return first, second, rows
