"""A small Liberty reader: groups, simple and complex attributes, comments.

Syntax follows the Liberty Reference Manual, "Library Description Syntax":
groups `name (args) { ... }`, simple attributes `name : value ;`, complex
attributes `name (a, b, ...) ;`, `/* */` comments, quoted strings and `\\`
line continuations.

The reader never keeps the content of a `values` attribute: the project
measures its own tables, and asking a group for `values` raises ValuesRefused.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

REFUSED = "values"


class LibertyError(Exception):
    """A Liberty input is missing, garbled, or lacks what was asked of it."""


class ValuesRefused(LibertyError):
    """A request for a table's `values`, which this reader never keeps."""


@dataclass
class Group:
    """One Liberty group: `kind (args) { ... }`, with where it was read."""

    kind: str
    args: list[str]
    path: str
    line: int
    simple_attrs: dict[str, str] = field(default_factory=dict)
    complex_attrs: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def where(self) -> str:
        return f"{self.path}: line {self.line}: {self.kind} ({', '.join(self.args)})"

    def _refuse(self, name: str) -> None:
        if name == REFUSED:
            raise ValuesRefused(f"{self.where()}: `values` is never read from the kit")

    def has(self, name: str) -> bool:
        self._refuse(name)
        return name in self.simple_attrs or name in self.complex_attrs

    def simple(self, name: str) -> str:
        """The value of simple attribute `name`, quotes removed."""
        self._refuse(name)
        if name not in self.simple_attrs:
            raise LibertyError(f"{self.where()}: missing attribute `{name}`")
        return self.simple_attrs[name]

    def complex(self, name: str) -> list[list[str]]:
        """Every occurrence of complex attribute `name`, each as its argument list."""
        self._refuse(name)
        if name not in self.complex_attrs:
            raise LibertyError(f"{self.where()}: missing attribute `{name}`")
        return self.complex_attrs[name]

    def __getitem__(self, name: str) -> str | list[list[str]]:
        self._refuse(name)
        if name in self.simple_attrs:
            return self.simple_attrs[name]
        return self.complex(name)

    def subgroups(self, kind: str) -> list["Group"]:
        self._refuse(kind)
        return [g for g in self.groups if g.kind == kind]

    def walk(self):
        """This group and every group inside it, depth first, in file order."""
        yield self
        for g in self.groups:
            yield from g.walk()


_TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\f]+ | \\[ \t\r]*\n)        # blanks and line continuations
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n] | \\[ \t\r]*\n | \\[^\n])*")
  | (?P<punct>[{}():;,])
  | (?P<word>[A-Za-z0-9_.+\-!\[\]&|^'~<>=$\#*]+)
    """,
    re.VERBOSE | re.DOTALL,
)
_CONTINUATION = re.compile(r"\\[ \t\r]*\n")


class _Reader:
    def __init__(self, text: str, path: str, line: int):
        self.text = text
        self.path = str(path)
        self.pos = 0
        self.line = line
        self.peeked: tuple[str, str, int] | None = None

    def fail(self, line: int, message: str) -> LibertyError:
        return LibertyError(f"{self.path}: line {line}: {message}")

    def next(self) -> tuple[str, str, int]:
        """The next token as (kind, text, line); kind "eof" at the end."""
        if self.peeked is not None:
            tok, self.peeked = self.peeked, None
            return tok
        text = self.text
        while self.pos < len(text):
            m = _TOKEN.match(text, self.pos)
            if m is None:
                rest = text[self.pos:]
                if rest.startswith("/*"):
                    raise self.fail(self.line, "comment `/*` is never closed")
                if rest.startswith('"'):
                    raise self.fail(self.line, "quoted string is never closed")
                raise self.fail(self.line, f"unexpected character {rest[0]!r}")
            self.pos = m.end()
            kind, value, line = m.lastgroup, m.group(), self.line
            self.line += value.count("\n")
            if kind in ("space", "newline", "comment"):
                continue
            if kind == "string":
                value = _CONTINUATION.sub("", value[1:-1])
            return kind, value, line
        return "eof", "", self.line

    def peek(self) -> tuple[str, str, int]:
        if self.peeked is None:
            self.peeked = self.next()
        return self.peeked

    def statements(self, into: Group, closing: bool) -> None:
        """Read statements into `into` up to its `}` (closing) or to the end."""
        while True:
            kind, name, line = self.next()
            if kind == "eof":
                if closing:
                    raise self.fail(into.line, f"group `{into.kind}` is never closed (missing `}}`)")
                return
            if name == "}" and kind == "punct":
                if not closing:
                    raise self.fail(line, "unbalanced `}`")
                return
            if kind != "word":
                raise self.fail(line, f"expected an attribute or group name, found {name!r}")
            self.statement(into, name, line)

    def statement(self, into: Group, name: str, line: int) -> None:
        kind, text, at = self.next()
        if text == ":" and kind == "punct":
            vkind, value, vline = self.next()
            if vkind not in ("word", "string"):
                raise self.fail(vline, f"attribute `{name}` has no value")
            self.end_simple(name, line)
            # a second value in one group would silently replace the first (two `when`s of one arc)
            if name in into.simple_attrs:
                raise self.fail(line, f"attribute `{name}` is given twice in group `{into.kind}`")
            if name != REFUSED:
                into.simple_attrs[name] = value
            return
        if text == "(" and kind == "punct":
            args = self.arguments(name, line)
            kind, text, at = self.next()
            if text == "{" and kind == "punct":
                group = Group(name, args, self.path, line)
                self.statements(group, closing=True)
                if name != REFUSED:
                    into.groups.append(group)
                return
            if text == ";" and kind == "punct":
                if name != REFUSED:
                    into.complex_attrs.setdefault(name, []).append(args)
                return
            raise self.fail(line, f"`{name} (...)` is followed by neither `;` nor `{{`")
        raise self.fail(line, f"`{name}` is followed by neither `:` nor `(`")

    def end_simple(self, name: str, line: int) -> None:
        """Consume the `;` ending a simple attribute.

        A value that is the last thing on its line may omit the `;`, as
        Liberty readers such as OpenSTA accept: the kit's INVBUF libraries
        write `area : 0.20412` so. Anything else after the value is garbled.
        """
        value_end = self.line
        kind, text, at = self.peek()
        if text == ";" and kind == "punct":
            self.next()
            return
        if kind == "eof" or at == value_end:
            raise self.fail(line, f"attribute `{name}` does not end with `;`")

    def arguments(self, name: str, line: int) -> list[str]:
        args: list[str] = []
        kind, text, at = self.next()
        if text == ")" and kind == "punct":
            return args
        while True:
            if kind not in ("word", "string"):
                raise self.fail(at, f"bad argument {text!r} in `{name} (...)`")
            args.append(text)
            kind, text, at = self.next()
            if text == ")" and kind == "punct":
                return args
            if not (text == "," and kind == "punct"):
                raise self.fail(at, f"expected `,` or `)` in `{name} (...)`, found {text!r}")
            kind, text, at = self.next()


def parse(text: str, path: str, first_line: int = 1, unclosed: int = 0) -> Group:
    """Parse a Liberty text fragment into a root group (kind "") holding its statements.

    `path` and `first_line` are only for messages. `unclosed` is how many
    groups the fragment may leave open at its end, outermost first (1 for a
    library header cut before its first cell); exactly that many must be open.
    """
    reader = _Reader(text, path, first_line)
    root = Group("", [], str(path), first_line)
    open_group = root
    for depth in range(unclosed):
        kind, name, line = reader.next()
        if kind != "word":
            raise reader.fail(line, f"expected a group, found {name!r}")
        kind, text, at = reader.next()
        if text != "(":
            raise reader.fail(line, f"expected `{name} (...) {{`")
        args = reader.arguments(name, line)
        kind, text, at = reader.next()
        if text != "{":
            raise reader.fail(line, f"expected `{{` after `{name} (...)`")
        group = Group(name, args, str(path), line)
        open_group.groups.append(group)
        open_group = group
    reader.statements(open_group, closing=False)
    return root


def parse_group(text: str, path: str, first_line: int = 1) -> Group:
    """Parse the one group that starts `text`, ignoring whatever follows its `}`."""
    reader = _Reader(text, path, first_line)
    kind, name, line = reader.next()
    if kind != "word":
        raise reader.fail(line, f"expected a group, found {name!r}")
    holder = Group("", [], str(path), first_line)
    reader.statement(holder, name, line)
    if not holder.groups:
        raise reader.fail(line, f"`{name}` is not a group")
    return holder.groups[0]
