import argparse
import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

from carm_reference import read_codes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'model'))
from parameters import ParameterError, read, write  # noqa: E402

PACKAGE = ROOT / 'rtl' / 'sukmatch_pkg.sv'
MACRO_SOURCE = ROOT / 'model' / 'carm_macro_model.sv'
SOURCES = [PACKAGE, ROOT / 'rtl' / 'sukmatch_ctrl.sv', MACRO_SOURCE, ROOT / 'tb' / 'traffic_top.sv']
LOG_TAIL = 30


def fail(text, log=None):
    print(f'traffic_run: {text}', file=sys.stderr)
    if log is not None and Path(log).exists():
        lines = Path(log).read_text(errors='replace').splitlines()
        print('\n'.join(lines[-LOG_TAIL:]), file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description='Random match and compact traffic on sukmatch_ctrl')
    parser.add_argument('--commands', type=int, default=5000)
    parser.add_argument('--seed', type=int, default=1)
    parser.add_argument('--parameters', help='model_parameters.json of the model bench')
    parser.add_argument('--build', default='build/traffic')
    args = parser.parse_args()
    if args.commands < 1:
        fail('--commands must be at least 1')

    try:
        read_codes(PACKAGE)
    except (OSError, ValueError) as error:
        fail(f'cannot read the codes: {error}')

    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    try:
        write(read(args.parameters) if args.parameters else {}, build)
    except ParameterError as error:
        fail(f'cannot read the model parameters: {error}')
    summary = build / 'summary.json'
    summary.unlink(missing_ok=True)

    # BUILD
    runner = get_runner('icarus')
    try:
        runner.build(sources=SOURCES, hdl_toplevel='traffic_top',
                     includes=[build], build_dir=build, timescale=('1ns', '1ps'),
                     always=True, log_file=build / 'build.log')
    except Exception as error:
        fail(f'build failed: {error}', build / 'build.log')

    # SIMULATION
    environment = {'TRAFFIC_COMMANDS': str(args.commands), 'TRAFFIC_SEED': str(args.seed),
                   'TRAFFIC_SUMMARY': str(summary), 'TRAFFIC_PACKAGE': str(PACKAGE)}
    try:
        runner.test(test_module='traffic', hdl_toplevel='traffic_top', build_dir=build,
                    test_dir=build, seed=args.seed, extra_env=environment,
                    log_file=build / 'sim.log')
    except (Exception, SystemExit) as error:
        fail(f'simulation failed: {error!r}', build / 'sim.log')

    # SUMMARY
    try:
        result = json.loads(summary.read_text())
        commands, errors = int(result['commands']), int(result['errors'])
        coverage = {name: int(value) for name, value in result['coverage'].items()}
        if not coverage:
            raise ValueError('no coverage counts')
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f'simulation ended without its summary: {error!r}', build / 'sim.log')

    for message in result.get('messages', []):
        print(message)
    print(f'traffic_seed = {args.seed}')
    print(f'traffic_commands = {commands}')
    print(f'traffic_errors = {errors}')
    for name, value in coverage.items():
        print(f'cover_{name} = {value}')


if __name__ == '__main__':
    main()
