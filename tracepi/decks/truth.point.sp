{side}
op
print {prints}
echo "point = {k}"
destroy all
