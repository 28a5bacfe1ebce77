"""Parameters of carm_macro_model: their names, a JSON record and the include that sets them."""
import json
import math
from pathlib import Path

NAMES = ['vdd', 't_search_enable', 't_search_line', 't_stack_on', 'v_kick_release', 'v_kick_lines',
         'v_onset', 'c_match_line', 'i_stack', 'v_stack_sat', 'v_trip', 't_flag', 't_flag_open',
         't_word_line', 'i_cell', 'c_bit_line', 't_strobe', 't_sense', 't_delayed_write']


class ParameterError(Exception):
    pass


def checked(values):
    """Only known names with finite numbers; names left out keep the model's defaults."""
    if not isinstance(values, dict):
        raise ParameterError('model parameters must be one object of names and numbers')
    for name, value in values.items():
        if name not in NAMES:
            raise ParameterError(f'carm_macro_model has no parameter {name}')
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f'parameter {name} is not a number: {value!r}')
    return values


def read(path):
    try:
        return checked(json.loads(Path(path).read_text()))
    except (OSError, ValueError) as error:
        raise ParameterError(f'{path}: {error}') from error


def include_text(values):
    """Body of the #( ) list of carm_macro_model, as model_parameters.svh."""
    checked(values)
    return ''.join(f'{"," if k else " "} .{name}({values[name]:.6e})\n'
                   for k, name in enumerate(n for n in NAMES if n in values))


def write(values, folder):
    """model_parameters.json and model_parameters.svh in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / 'model_parameters.svh').write_text(include_text(values))
    (folder / 'model_parameters.json').write_text(json.dumps(checked(values), indent=1) + '\n')
