from zelign.cli import main

main()
