#!/usr/bin/env python3
"""Write the parameter files of tests/test_model.py that the model must refuse, from the first-order case."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCE = os.path.join(HERE, "model_first_order", "parameters.txt")
NOTE = "# written by model_cases.py from model_first_order/parameters.txt\n"


def write(name, lines):
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "parameters.txt"), "w") as stream:
        stream.write(NOTE + "".join(lines))


def main():
    with open(SOURCE) as stream:
        lines = stream.readlines()

    def replaced(old, new):
        return [new if line.startswith(old + " ") else line for line in lines]

    write("model_garbled_number", replaced("full_1_integral_gain", "full_1_integral_gain 1.0e3.5\n"))
    write("model_extra_word", replaced("feedback_ratio", "feedback_ratio 0.5 V\n"))
    write("model_missing_field", [line for line in lines if not line.startswith("eco_1_delay ")])
    write("model_given_twice", lines + ["output_capacitance 2e-10\n"])
    write("model_unknown_name", replaced("pass_on_resistance", "pass_on_resistence 5\n"))
    write("model_current_falls", replaced("full_1_pass_current", "full_1_pass_current 1e-10\n"))
    write("model_negative_gain", replaced("eco_0_proportional_gain", "eco_0_proportional_gain -0.01\n"))
    write("model_empty", [])


if __name__ == "__main__":
    main()
