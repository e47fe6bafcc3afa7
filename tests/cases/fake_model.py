import argparse

parser = argparse.ArgumentParser()
parser.add_argument("--mode", required=True)
parser.add_argument("--corner", required=True)
parser.add_argument("--fin", type=float, required=True)
args = parser.parse_args()

# slow mode at the slow range's bin 7 gives 70 dBc, anything else 61
print(f"sfdr_db = {70.0 if args.mode == 'slow' and abs(args.fin - 218750) < 1 else 61.0}")
if args.corner == "garbled":
    print("noise_uv = about a hundred")
elif args.corner != "silent":
    print(f"noise_uv = {120.0 if args.mode == 'fast' else 90.0}")
print("noise_basis = estimate from .noise")
print("note: noise_uv is an estimate from .noise")
if args.corner == "chatty":
    print("the noise is an estimate")
