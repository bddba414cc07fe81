#!/bin/sh
# Print the Python that the Hdl21 environment is made with, or say why there is none.
# hdl21 7.0.0 refuses Python 3.13 and later, and params.py needs tomllib (3.11).
# HDL21_PYTHON names one interpreter to use, otherwise the candidates are tried in order.

needed="3.11 or 3.12"
candidates=${HDL21_PYTHON:-"python3.11 python3.12 python3"}
found=""

for candidate in $candidates; do
    path=$(command -v "$candidate" 2>/dev/null) || {
        found="$found, $candidate not found"
        continue
    }
    version=$("$path" -c 'import sys; print("%d.%d.%d" % sys.version_info[:3])' 2>/dev/null)
    case "$version" in
        3.11.*|3.12.*)
            echo "$path"
            exit 0 ;;
        [0-9]*.[0-9]*.[0-9]*)
            found="$found, $path is $version" ;;
        *)
            found="$found, $path gave no version" ;;
    esac
done

echo "hdl21 7.0.0 needs Python $needed, and none was found (${found#, }); install python3.11 or set HDL21_PYTHON" >&2
exit 1
