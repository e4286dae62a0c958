"""IBIS file read back with pyibis-ami"""

import argparse
import logging
import math
import sys

from pyibisami.ibis.file import IBISModel

# A number differs when it moves by more than RELATIVE of its size and by more than its floor
RELATIVE = 1e-3
FLOORS = {"current": 1e-9, "voltage": 1e-6, "capacitance": 1e-17, "resistance": 1e-6,
          "inductance": 1e-15, "temperature": 1e-6}


def read(path):
    """The reader's model of a file, and the IBIS rules it found broken"""
    logging.disable(logging.WARNING)
    try:
        model = IBISModel(path)
    except FileNotFoundError:
        raise SystemExit(f"ibis: no file {path}")
    except Exception as error:  # the reader raises ValueError, and others on odd input
        raise SystemExit(f"ibis: the reader cannot read {path}: {error}")
    warnings = model.model_dict.get("warnings", [])
    return model, warnings


def differs(first, second, kind):
    if first is None or second is None:
        return first is not second
    return abs(first - second) > max(RELATIVE * max(abs(first), abs(second)), FLOORS[kind])


def count_list(first, second, kind):
    first = list(first) if isinstance(first, (list, tuple)) else [first]
    second = list(second) if isinstance(second, (list, tuple)) else [second]
    count = abs(len(first) - len(second))
    return count + sum(differs(a, b, kind) for a, b in zip(first, second))


def count_differences(model, reference):
    """Numbers of the two files' tables that differ, by the tolerance above"""
    count = 0
    models, references = model.model_dict["models"], reference.model_dict["models"]
    count += len(set(models) ^ set(references))
    for name in sorted(set(models) & set(references)):
        mine, theirs = models[name], references[name]
        count += count_list(mine.ccomp, theirs.ccomp, "capacitance")
        count += count_list(mine.vrange, theirs.vrange, "voltage")
        count += count_list(mine.trange, theirs.trange, "temperature")
        for key in ("vinl", "vinh"):
            count += count_list(mine._subDict.get(key), theirs._subDict.get(key), "voltage")
        my_curves = mine.iv_data.curves if mine.iv_data else {}
        their_curves = theirs.iv_data.curves if theirs.iv_data else {}
        count += len(set(my_curves) ^ set(their_curves))
        for keyword in sorted(set(my_curves) & set(their_curves)):
            a, b = my_curves[keyword], their_curves[keyword]
            count += count_list(a.v.tolist(), b.v.tolist(), "voltage")
            for column in ("i_typ", "i_min", "i_max"):
                count += count_list(getattr(a, column).tolist(), getattr(b, column).tolist(), "current")
    components, their_components = model.model_dict["components"], reference.model_dict["components"]
    count += len(set(components) ^ set(their_components))
    kinds = {"r_pkg": "resistance", "l_pkg": "inductance", "c_pkg": "capacitance",
             "R_pin": "resistance", "L_pin": "inductance", "C_pin": "capacitance"}
    for name in sorted(set(components) & set(their_components)):
        mine, theirs = components[name], their_components[name]
        for key in ("r_pkg", "l_pkg", "c_pkg"):
            count += count_list(mine._pkg.get(key), theirs._pkg.get(key), kinds[key])
        count += len(set(mine.pins) ^ set(theirs.pins))
        for pin in sorted(set(mine.pins) & set(theirs.pins)):
            (my_model, my_rlc), (their_model, their_rlc) = mine.pins[pin], theirs.pins[pin]
            count += my_model != their_model
            for key in ("R_pin", "L_pin", "C_pin"):
                count += count_list(my_rlc.get(key), their_rlc.get(key), kinds[key])
    return count


def describe(model):
    """Progress lines on the receiver's model as the reader sees it"""
    for name, receiver in model.model_dict["models"].items():
        c_comp = ", ".join(f"{value * 1e15:.2f}" for value in receiver.ccomp)
        zin = receiver.zin if receiver.zin is not None else math.nan
        print(f"ibis: model {name}, {receiver.mtype}, C_comp {c_comp} fF (typ, min, max), "
              f"input impedance {zin:.2f} ohm at the thresholds' midpoint")
        executables = receiver.ami_executables
        if executables:
            print(f"ibis: model {name} names AMI files {executables[0].dll} and {executables[0].ami}")
    for name, component in model.model_dict["components"].items():
        print(f"ibis: component {name}, pins {', '.join(component.pins)}")


def main():
    parser = argparse.ArgumentParser(description="Read an IBIS file with pyibis-ami")
    parser.add_argument("file")
    parser.add_argument("--reference", help="committed file to compare the number tables with")
    options = parser.parse_args()

    # read the file
    model, warnings = read(options.file)
    print(f"ibis: read {options.file}: {model.ibis_parsing_errors.splitlines()[0]}")
    for warning in warnings:
        print(f"ibis: warning: {warning}")
    describe(model)

    # compare with the committed file
    if options.reference:
        reference, reference_warnings = read(options.reference)
        print(f"ibis: read {options.reference}, {len(reference_warnings)} warnings")
        print(f"table_differences = {count_differences(model, reference)}")
    print(f"parse_errors = {len(warnings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
