import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class ExpressionError(Exception):
    pass


def tokens(text):
    """Names, constants and operators; a space between two operands is Liberty's AND."""
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, operator = match.groups()
        gap = match.start(1 if name else 2 if constant else 3) > position
        position = match.end()
        if operator is not None and operator not in "!'&*|+^()":
            raise ExpressionError(f"'{operator}' in '{text}' is no Liberty operator")
        item = ("name", name) if name else ("constant", int(constant)) if constant else ("op", operator)
        opens = item[0] != "op" or item[1] in "!("
        if gap and found and opens and (found[-1][0] != "op" or found[-1][1] in ")'"):
            found.append(("op", "&"))
        found.append(item)
    return found


class Parser:
    """Liberty's precedence, from loosest: | and +, ^, & and * and a space, then ! and '."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, *operators):
        kind, value = self.peek()
        if kind == "op" and value in operators:
            self.position += 1
            return True
        return False

    def parse(self):
        if not self.items:
            raise ExpressionError("an empty expression")
        tree = self.either()
        if self.position != len(self.items):
            raise ExpressionError(f"'{self.text}' does not parse past item {self.position + 1}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.take("|", "+"):
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.take("^"):
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.negated()
        while self.take("&", "*"):
            tree = ("and", tree, self.negated())
        return tree

    def negated(self):
        if self.take("!"):
            return ("not", self.negated())
        tree = self.operand()
        while self.take("'"):
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, value = self.peek()
        if kind in ("name", "constant"):
            self.position += 1
            return (kind, value)
        if self.take("("):
            tree = self.either()
            if not self.take(")"):
                raise ExpressionError(f"'{self.text}' has an unclosed parenthesis")
            return tree
        raise ExpressionError(f"'{self.text}' lacks an operand at item {self.position + 1}")


class Expression:
    def __init__(self, text):
        self.text = text
        self.tree = Parser(text).parse()

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "name":
            return {tree[1]}
        if tree[0] == "constant":
            return set()
        return set().union(*(self.names(t) for t in tree[1:]))

    def __call__(self, vector, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "name":
            if tree[1] not in vector:
                raise ExpressionError(f"'{self.text}' names {tree[1]}, which is no input here")
            return bool(vector[tree[1]])
        if kind == "constant":
            return bool(tree[1])
        if kind == "not":
            return not self(vector, tree[1])
        left, right = self(vector, tree[1]), self(vector, tree[2])
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def true_vectors(text, inputs):
    expression = Expression(text)
    return [v for v in vectors(inputs) if expression(v)]


# SDF

SDF_OPERATORS = {"and": "&&", "or": "||", "xor": "^"}
SDF_PRECEDENCE = {"or": 1, "xor": 2, "and": 3}


def sdf_condition(text):
    """A Liberty when as an SDF condition (Verilog operators), as sdf_cond carries it."""
    def written(tree, outer=0):
        kind = tree[0]
        if kind == "name":
            return tree[1]
        if kind == "constant":
            return f"1'b{tree[1]}"
        if kind == "not":
            inner = written(tree[1], 4)
            return f"!{inner}"
        rank = SDF_PRECEDENCE[kind]
        body = f"{written(tree[1], rank)} {SDF_OPERATORS[kind]} {written(tree[2], rank)}"
        return f"({body})" if rank < outer else body
    return written(Parser(text).parse())
