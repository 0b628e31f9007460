import argparse
import sys
from pathlib import Path

from efidle.compare import BLOCK_TABLE, CONFIG, DECAP_TABLE, DOC, PLOT_NAME, STUDY_TABLES, CompareError, Tables
from efidle.compare import document
from efidle.tech import write_text


def texts(tables, doc):
    """{path: text} of the report and its plot; both are made before either is written."""
    doc = Path(doc)
    return {doc: document.text(tables), doc.parent / PLOT_NAME: document.plot(tables)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efidle.compare")
    parser.add_argument("--study", action="append", help="a committed study table; default both of reports/")
    parser.add_argument("--decap", default=str(DECAP_TABLE))
    parser.add_argument("--block", default=str(BLOCK_TABLE))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--doc", default=str(DOC), help="the report; its plot is written beside it")
    args = parser.parse_args(argv)
    try:
        tables = Tables(args.study or STUDY_TABLES, args.decap, args.block, args.config)
        made = texts(tables, args.doc)
        for path, content in made.items():
            write_text(path, content, CompareError)
    except CompareError as error:
        print(f"efidle.compare: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(f"efidle.compare: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
