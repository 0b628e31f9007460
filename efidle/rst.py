import textwrap

WIDTH = 100


def paragraph(text):
    """A paragraph wrapped to the documents' width, as lines with a blank line after."""
    return textwrap.wrap(" ".join(text.split()), WIDTH, break_on_hyphens=False, break_long_words=False) + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]


def table(caption, header, rows):
    out = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for fields in [header, *rows]:
        out.append(f"   * - {fields[0]}")
        out += [f"     - {field}" for field in fields[1:]]
    return out + [""]


def joined(words):
    """Words as a list in prose: a, b and c."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def document(lines):
    """The lines of a document as its text, without trailing blank lines and ending in one newline."""
    lines = list(lines)
    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"
