"""Liberty boolean functions."""

import itertools
import re

from avstore.char import CharError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'&*|+^()])|([01]))")


class Function:
    """A Liberty function such as "!(A&B)", kept as a parse tree."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenise(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CharError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.inputs = sorted(self._names(self.tree))

    def _tokenise(self, text):
        tokens = []
        position = 0
        text = text.strip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                raise CharError(f"function {text!r}: cannot read at {text[position:]!r}")
            name, symbol, constant = match.groups()
            if name:
                tokens.append(("name", name))
            elif symbol:
                tokens.append(("symbol", symbol))
            else:
                tokens.append(("constant", constant))
            position = match.end()
        if not tokens:
            raise CharError("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("symbol", "|"), ("symbol", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("symbol", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("symbol", "&"), ("symbol", "*")):
                self._take()
                node = ("and", node, self._not())
            elif kind in ("name", "constant") or (kind, value) in (("symbol", "!"), ("symbol", "(")):
                node = ("and", node, self._not())
            else:
                return node

    def _not(self):
        if self._peek() == ("symbol", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("symbol", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value == "1")
        if (kind, value) == ("symbol", "("):
            node = self._or()
            if self._take() != ("symbol", ")"):
                raise CharError(f"function {self.text!r}: missing )")
            return node
        raise CharError(f"function {self.text!r}: unexpected {value!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def evaluate(self, state, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "name":
            if node[1] not in state:
                raise CharError(f"function {self.text!r}: no value for {node[1]}")
            return bool(state[node[1]])
        if kind == "constant":
            return node[1]
        if kind == "not":
            return not self.evaluate(state, node[1])
        left = self.evaluate(state, node[1])
        right = self.evaluate(state, node[2])
        if kind == "and":
            return left and right
        if kind == "or":
            return left or right
        return left != right

    def verilog(self, node=None):
        """The function as a Verilog expression."""
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "constant":
            return "1'b1" if node[1] else "1'b0"
        if kind == "not":
            inner = self.verilog(node[1])
            return f"~{inner}" if node[1][0] in ("name", "constant", "not") else f"~({inner})"
        symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
        parts = []
        for child in node[1:]:
            text = self.verilog(child)
            parts.append(text if child[0] in ("name", "constant", "not", kind) else f"({text})")
        return f" {symbol} ".join(parts)

    def side_states(self, pin):
        """States of the other inputs in which pin switches the output, with the arc's sense."""
        others = [name for name in self.inputs if name != pin]
        found = []
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low = self.evaluate({**state, pin: 0})
            high = self.evaluate({**state, pin: 1})
            if low != high:
                found.append((state, "positive_unate" if high else "negative_unate"))
        return found

    def sense(self, pin):
        senses = {sense for _, sense in self.side_states(pin)}
        if not senses:
            raise CharError(f"function {self.text!r} does not depend on {pin}")
        return senses.pop() if len(senses) == 1 else "non_unate"
